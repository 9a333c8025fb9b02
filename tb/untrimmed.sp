* Legs at code 16

.include ../ip/legs.spice
.param vdd=1.8 vddio=3.3

* Supplies
vvddio vddio 0 {vddio}
vvssd vssd 0 0

* Pull-up from 100 ns, pull-down from 210 ns
vup up_source 0 pwl(0 0 100n 0 100.5n {vddio} 200n {vddio} 200.5n 0)
rup up_source up 50
vdnb dnb_source 0 pwl(0 {vddio} 210n {vddio} 210.5n 0)
rdnb dnb_source dnb 50

* Pad held at VDDIO/2
vpad pad 0 {vddio/2}

* Leg drivers at code 16
xdrv_base up dnb vddio vssd gp_base gn_base vddio vssd leg_driver weight=12
xdrv_b0 up dnb 0 vddio gp0 gn0 vddio vssd leg_driver weight=1
xdrv_b1 up dnb 0 vddio gp1 gn1 vddio vssd leg_driver weight=2
xdrv_b2 up dnb 0 vddio gp2 gn2 vddio vssd leg_driver weight=4
xdrv_b3 up dnb 0 vddio gp3 gn3 vddio vssd leg_driver weight=8
xdrv_b4 up dnb vddio vssd gp4 gn4 vddio vssd leg_driver weight=16

* Legs, replicas off
xlegs pad zq mid gp_base gp0 gp1 gp2 gp3 gp4 gn_base gn0 gn1 gn2 gn3 gn4
+ vddio vddio vddio vddio vddio vddio vddio vddio vddio vddio vddio vddio
+ 0 0 0 0 0 0 vddio vddio vssd 0 legs
rzq zq 0 200

.save v(vddio) v(up) v(dnb) v(pad) i(vpad)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 300n
wrdata untrimmed.txt v(vddio) v(up) v(dnb) v(pad) i(vpad)
.endc

.end
