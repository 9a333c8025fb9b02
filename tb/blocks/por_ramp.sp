* VDDIO ramps with VDD absent

.include ../../ip/por.spice
.include ../../ip/ls_static.spice
.include ../../ip/ls_data.spice
.param vdd=1.8 vddio=3.3

* Supplies
* VDDIO ramps from 0 in 10 us as in the powerup testbench, holds, falls, and ramps again over 200 us, while VDD stays at 0.
vvddio vddio 0 pwl(0 0 10u {vddio} 20u {vddio} 30u 0 40u 0 240u {vddio} 250u {vddio})
vvdd vdd 0 0
vvssd vssd 0 0

* Core inputs low through 50 ohm
vcore core_source 0 0
rcore core_source core 50

* Detector
xpor off vdd vddio vssd por

* Every shifter of the driver on off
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
xls_rpu0 core rpu0_h rpu0_hb off vdd vddio vssd ls_static
xls_rpu1 core rpu1_h rpu1_hb off vdd vddio vssd ls_static
xls_rpu2 core rpu2_h rpu2_hb off vdd vddio vssd ls_static
xls_rpu3 core rpu3_h rpu3_hb off vdd vddio vssd ls_static
xls_rpu4 core rpu4_h rpu4_hb off vdd vddio vssd ls_static
xls_rpd0 core rpd0_h rpd0_hb off vdd vddio vssd ls_static
xls_rpd1 core rpd1_h rpd1_hb off vdd vddio vssd ls_static
xls_rpd2 core rpd2_h rpd2_hb off vdd vddio vssd ls_static
xls_rpd3 core rpd3_h rpd3_hb off vdd vddio vssd ls_static
xls_rpd4 core rpd4_h rpd4_hb off vdd vddio vssd ls_static
xls_en_rpu1 core en_rpu1_h en_rpu1_hb off vdd vddio vssd ls_static
xls_en_rpu2 core en_rpu2_h en_rpu2_hb off vdd vddio vssd ls_static
xls_en_rpd core en_rpd_h en_rpd_hb off vdd vddio vssd ls_static
xls_en_div core en_div_h en_div_hb off vdd vddio vssd ls_static

.save v(vdd) v(vddio) v(off) v(xpor.hold) v(xpor.holdb) v(data) v(datab) v(drive_h) v(drive_hb) v(pu0_h)
+ v(pu0_hb) v(pu1_h) v(pu1_hb) v(pu2_h) v(pu2_hb) v(pu3_h) v(pu3_hb) v(pu4_h) v(pu4_hb) v(pd0_h)
+ v(pd0_hb) v(pd1_h) v(pd1_hb) v(pd2_h) v(pd2_hb) v(pd3_h) v(pd3_hb) v(pd4_h) v(pd4_hb) v(rpu0_h)
+ v(rpu0_hb) v(rpu1_h) v(rpu1_hb) v(rpu2_h) v(rpu2_hb) v(rpu3_h) v(rpu3_hb) v(rpu4_h) v(rpu4_hb)
+ v(rpd0_h) v(rpd0_hb) v(rpd1_h) v(rpd1_hb) v(rpd2_h) v(rpd2_hb) v(rpd3_h) v(rpd3_hb) v(rpd4_h)
+ v(rpd4_hb) v(en_rpu1_h) v(en_rpu1_hb) v(en_rpu2_h) v(en_rpu2_hb) v(en_rpd_h) v(en_rpd_hb)
+ v(en_div_h) v(en_div_hb)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 250u
wrdata por_ramp.txt v(vdd) v(vddio) v(off) v(xpor.hold) v(xpor.holdb) v(data) v(datab) v(drive_h)
+ v(drive_hb) v(pu0_h) v(pu0_hb) v(pu1_h) v(pu1_hb) v(pu2_h) v(pu2_hb) v(pu3_h) v(pu3_hb) v(pu4_h)
+ v(pu4_hb) v(pd0_h) v(pd0_hb) v(pd1_h) v(pd1_hb) v(pd2_h) v(pd2_hb) v(pd3_h) v(pd3_hb) v(pd4_h)
+ v(pd4_hb) v(rpu0_h) v(rpu0_hb) v(rpu1_h) v(rpu1_hb) v(rpu2_h) v(rpu2_hb) v(rpu3_h) v(rpu3_hb)
+ v(rpu4_h) v(rpu4_hb) v(rpd0_h) v(rpd0_hb) v(rpd1_h) v(rpd1_hb) v(rpd2_h) v(rpd2_hb) v(rpd3_h)
+ v(rpd3_hb) v(rpd4_h) v(rpd4_hb) v(en_rpu1_h) v(en_rpu1_hb) v(en_rpu2_h) v(en_rpu2_hb) v(en_rpd_h)
+ v(en_rpd_hb) v(en_div_h) v(en_div_hb)
.endc

.end
