* Leg gates during a VDDIO ramp with VDD absent

.include ../../ip/por.spice
.include ../../ip/ls_data.spice
.include ../../ip/ls_static.spice
.include ../../ip/bbm.spice
.include ../../ip/leg_driver.spice
.include ../../ip/leg_p.spice
.include ../../ip/leg_n.spice
.include ../../ip/legs.spice
.include ../../ip/wireload.spice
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
xls_data core data datab off vdd vddio vssd ls_data
xls_drive core drive_h drive_hb off vdd vddio vssd ls_static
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

* Split and leg drivers, as in the driver
xwire_data data vssd wireload length=50 vias=2
xwire_datab datab vssd wireload length=50 vias=2
xwire_drive drive_h vssd wireload length=100 vias=2
xbbm data datab drive_h up dnb vddio vssd bbm
xwire_up up vssd wireload length=400 vias=7
xwire_dnb dnb vssd wireload length=400 vias=7
xdrv_base up dnb vddio vssd vssd vddio vddio vssd gp_base gn_base vddio vssd leg_driver weight=12 hold=4
xdrv_b0 up dnb vddio vssd vssd vddio pu0_h pd0_hb gp0 gn0 vddio vssd leg_driver weight=1
xdrv_b1 up dnb vddio vssd vssd vddio pu1_h pd1_hb gp1 gn1 vddio vssd leg_driver weight=2
xdrv_b2 up dnb vddio vssd vssd vddio pu2_h pd2_hb gp2 gn2 vddio vssd leg_driver weight=4
xdrv_b3 up dnb vddio vssd vssd vddio pu3_h pd3_hb gp3 gn3 vddio vssd leg_driver weight=8
xdrv_b4 up dnb vddio vssd vssd vddio pu4_h pd4_hb gp4 gn4 vddio vssd leg_driver weight=16
xwire_gp_base gp_base vssd wireload length=100 vias=2
xwire_gn_base gn_base vssd wireload length=100 vias=2
xwire_gp0 gp0 vssd wireload length=100 vias=2
xwire_gn0 gn0 vssd wireload length=100 vias=2
xwire_gp1 gp1 vssd wireload length=100 vias=2
xwire_gn1 gn1 vssd wireload length=100 vias=2
xwire_gp2 gp2 vssd wireload length=100 vias=2
xwire_gn2 gn2 vssd wireload length=100 vias=2
xwire_gp3 gp3 vssd wireload length=100 vias=2
xwire_gn3 gn3 vssd wireload length=100 vias=2
xwire_gp4 gp4 vssd wireload length=100 vias=2
xwire_gn4 gn4 vssd wireload length=100 vias=2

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

.save v(vddio) i(vpad_sense) v(off) v(up) v(dnb) v(gp_base) v(gn_base) v(gp4) v(gn4)
+ v(xdrv_base.pm) v(xdrv_base.nm)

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
wrdata legs_powerup.txt v(vddio) i(vpad_sense) v(off) v(up) v(dnb) v(gp_base) v(gn_base) v(gp4) v(gn4)
+ v(xdrv_base.pm) v(xdrv_base.nm)
.endc

.end
