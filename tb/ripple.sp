* Code shift under ripple and bounce

.include harness.spice
.param vdd=1.8 vddio=3.3
.param ripple=0.1 bounce=0.05
* Squares start just before the second calibration, in phase with the falling clock edges
.param square_start=1900n

* Three calibrations: quiet, supply rising at each strobe, supply falling
* Icarus runs once in an ngspice process, so the calibrations share one transient
* and rst_n is pulsed between them.
vrst rst_source 0 pwl(0 0 175n 0 175.5n {vdd} 2000n {vdd} 2000.5n 0 2075n 0 2075.5n {vdd}
+ 3900n {vdd} 3900.5n 0 3975n 0 3975.5n {vdd})
vgate_rise gate_rise 0 pwl(0 0 2010n 0 2011n 1 3910n 1 3911n 0)
vgate_fall gate_fall 0 pwl(0 0 3910n 0 3911n 1)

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
tran 1n 5850n 0 5n
wrdata ripple.txt v(vdd) v(vddio) v(clk) v(rst_n) v(done) v(cal_err)
+ v(code_pu4) v(code_pu3) v(code_pu2) v(code_pu1) v(code_pu0)
+ v(code_pd4) v(code_pd3) v(code_pd2) v(code_pd1) v(code_pd0)
.endc

.end
