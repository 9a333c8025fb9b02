* Legs at code 16

.include ../ip/legs.spice
.include ../ip/predriver.spice
.param vdd=1.8 vddio=3.3

* Supplies
vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
vvssd vssd 0 0

* Drive high from 100 ns, low from 210 ns
vdin din_source 0 pwl(0 0 100n 0 100.5n {vdd} 210n {vdd} 210.5n 0)
rdin din_source din 50
voe oe 0 {vdd}

* Code 16 on both halves at the shifter inputs
vbit4 bit4 0 {vdd}
xls_oe oe drive drive_b vssd vdd vddio vssd ls_static
xls_pu4 bit4 pu4 pu4_b vssd vdd vddio vssd ls_static
xls_pu0 0 pu0 pu0_b vssd vdd vddio vssd ls_static
xls_pu1 0 pu1 pu1_b vssd vdd vddio vssd ls_static
xls_pu2 0 pu2 pu2_b vssd vdd vddio vssd ls_static
xls_pu3 0 pu3 pu3_b vssd vdd vddio vssd ls_static
xls_pd4 bit4 pd4 pd4_b vssd vdd vddio vssd ls_static
xls_pd0 0 pd0 pd0_b vssd vdd vddio vssd ls_static
xls_pd1 0 pd1 pd1_b vssd vdd vddio vssd ls_static
xls_pd2 0 pd2 pd2_b vssd vdd vddio vssd ls_static
xls_pd3 0 pd3 pd3_b vssd vdd vddio vssd ls_static

* Pre-driver in fast mode
xls_slew 0 slew slew_b vssd vdd vddio vssd ls_static
xpredriver din vssd drive slew slew_b pu0 pu1 pu2 pu3 pu4 pd0_b pd1_b pd2_b pd3_b pd4_b
+ gp_base gp0 gp1 gp2 gp3 gp4 gn_base gn0 gn1 gn2 gn3 gn4 vdd vddio vssd predriver

* Legs, replicas off and midpoint clamped
xlegs pad zq mid gp_base gp0 gp1 gp2 gp3 gp4 gn_base gn0 gn1 gn2 gn3 gn4
+ vddio vddio vddio vddio vddio vddio vddio vddio vddio vddio vddio vddio
+ 0 0 0 0 0 0 vddio vddio vssd 0 legs
rzq zq 0 200

* Pad held at VDDIO/2
vpad pad 0 {vddio/2}

.save v(vddio) v(xpredriver.up) v(xpredriver.dnb) v(pad) i(vpad)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 320n
wrdata untrimmed.txt v(vddio) v(xpredriver.up) v(xpredriver.dnb) v(pad) i(vpad)
.endc

.end
