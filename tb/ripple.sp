* Code shift under ripple and bounce

.include harness.spice
.param vdd=1.8 vddio=3.3
.param ripple=0.1 bounce=0.05
* Squares start just before the second calibration, in phase with the falling clock edges
.param square_start=1700n

* Three calibrations: quiet, supply rising at each strobe, supply falling
* Icarus runs once in an ngspice process, so the calibrations share one transient
* and rst_n is pulsed between them.
vrst rst_source 0 pwl(0 0 175n 0 175.5n {vdd} 1800n {vdd} 1800.5n 0 1875n 0 1875.5n {vdd}
+ 3500n {vdd} 3500.5n 0 3575n 0 3575.5n {vdd})
vgate_rise gate_rise 0 pwl(0 0 1810n 0 1811n 1 3510n 1 3511n 0)
vgate_fall gate_fall 0 pwl(0 0 3510n 0 3511n 1)

* Pad idle
cpad pad 0 10p
vdin din 0 0
voe oe 0 0

.save v(vdd) v(vddio) v(clk) v(rst_n) v(done) v(cal_err)
+ v(code_pu4) v(code_pu3) v(code_pu2) v(code_pu1) v(code_pu0)
+ v(code_pd4) v(code_pd3) v(code_pd2) v(code_pd1) v(code_pd0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 5250n 0 5n
wrdata ripple.txt v(vdd) v(vddio) v(clk) v(rst_n) v(done) v(cal_err)
+ v(code_pu4) v(code_pu3) v(code_pu2) v(code_pu1) v(code_pu0)
+ v(code_pd4) v(code_pd3) v(code_pd2) v(code_pd1) v(code_pd0)
.endc

.end
