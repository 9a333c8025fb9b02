* Leg gates during a VDDIO ramp with VDD absent

.include ../../ip/por.spice
.include ../../ip/ls_data.spice
.include ../../ip/ls_static.spice
.include ../../ip/bbm.spice
.include ../../ip/slew_delay.spice
.include ../../ip/slew_base.spice
.include ../../ip/leg_driver.spice
.include ../../ip/wireload.spice
.include ../../ip/predriver.spice
.include ../../ip/leg_p.spice
.include ../../ip/leg_n.spice
.include ../../ip/legs.spice
.param vdd=1.8 vddio=3.3

* Supplies
* VDDIO ramps from 0 in 10 us and holds, while VDD stays at 0.
vvddio vddio 0 pwl(0 0 10u {vddio} 14u {vddio})
vvdd vdd 0 0
vvssd vssd 0 0

* Core inputs low through 50 ohm
vcore core_source 0 0
rcore core_source core 50

* Detector and shifters
xpor off vdd vddio vssd por
xls_drive core drive_h drive_hb off vdd vddio vssd ls_static
xls_slew core slew_h slew_hb off vdd vddio vssd ls_static
xls_pu0 core pu0_h pu0_hb off vdd vddio vssd ls_static
xls_pu1 core pu1_h pu1_hb off vdd vddio vssd ls_static
xls_pu2 core pu2_h pu2_hb off vdd vddio vssd ls_static
xls_pu3 core pu3_h pu3_hb off vdd vddio vssd ls_static
xls_pu4 core pu4_h pu4_hb off vdd vddio vssd ls_static
xls_pd0 core pd0_h pd0_hb off vdd vddio vssd ls_static
xls_pd1 core pd1_h pd1_hb off vdd vddio vssd ls_static
xls_pd2 core pd2_h pd2_hb off vdd vddio vssd ls_static
xls_pd3 core pd3_h pd3_hb off vdd vddio vssd ls_static
xls_pd4 core pd4_h pd4_hb off vdd vddio vssd ls_static

* Data path, as in the driver
xpredriver core off drive_h slew_h slew_hb pu0_h pu1_h pu2_h pu3_h pu4_h pd0_hb pd1_hb pd2_hb pd3_hb pd4_hb
+ gp_base gp0 gp1 gp2 gp3 gp4 gn_base gn0 gn1 gn2 gn3 gn4 vdd vddio vssd predriver

* Legs with the replicas off
xlegs pad zq mid gp_base gp0 gp1 gp2 gp3 gp4 gn_base gn0 gn1 gn2 gn3 gn4
+ vddio vddio vddio vddio vddio vddio vddio vddio vddio vddio vddio vddio
+ 0 0 0 0 0 0 vddio vddio vssd 0 legs
xwire_pad pad vssd wireload length=100 vias=2
rzq zq 0 200

* Pad load
* Two 2 kohm resistors on a copy of VDDIO make 1 kohm to VDDIO/2, as in the powerup testbench.
vbus bus_supply 0 pwl(0 0 10u {vddio} 14u {vddio})
rbus_top bus_supply bus_mid 2k
rbus_bottom bus_mid 0 2k
vpad_sense pad bus_mid 0

.save v(vddio) i(vpad_sense) v(off) v(xpredriver.up) v(xpredriver.dnb) v(gp_base) v(gn_base) v(gp4) v(gn4)
+ v(xpredriver.xdrv_base.pm) v(xpredriver.xdrv_base.nm)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "legs_powerup: transient"
tran 2n 14u
echo "legs_powerup: pad current"
meas tran pad_max MAX i(vpad_sense)
meas tran pad_min MIN i(vpad_sense)
let pad_peak = vecmax(abs(i(vpad_sense))) * 1e6
echo "pad_peak_ua = $&pad_peak"
wrdata legs_powerup.txt v(vddio) i(vpad_sense) v(off) v(xpredriver.up) v(xpredriver.dnb) v(gp_base) v(gn_base) v(gp4) v(gn4)
+ v(xpredriver.xdrv_base.pm) v(xpredriver.xdrv_base.nm)
.endc

.end
