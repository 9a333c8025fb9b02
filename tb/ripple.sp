* Code shift under ripple and bounce

.include harness.spice
.param vdd=1.8 vddio=3.3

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

* Calibrate quietly
tran 0.5n 1750n
wrdata ripple_quiet.txt v(vdd) v(vddio) v(clk) v(rst_n) v(done) v(cal_err)
+ v(code_pu4) v(code_pu3) v(code_pu2) v(code_pu1) v(code_pu0)
+ v(code_pd4) v(code_pd3) v(code_pd2) v(code_pd1) v(code_pd0)

* Repeat with the supply rising at each strobe
alterparam ripple=0.1
alterparam bounce=0.05
alterparam ripple_delay=140n
reset
tran 0.5n 1750n
wrdata ripple_rise.txt v(vdd) v(vddio) v(clk) v(rst_n) v(done) v(cal_err)
+ v(code_pu4) v(code_pu3) v(code_pu2) v(code_pu1) v(code_pu0)
+ v(code_pd4) v(code_pd3) v(code_pd2) v(code_pd1) v(code_pd0)

* Repeat with the supply falling at each strobe
alterparam ripple_delay=150n
reset
tran 0.5n 1750n
wrdata ripple_fall.txt v(vdd) v(vddio) v(clk) v(rst_n) v(done) v(cal_err)
+ v(code_pu4) v(code_pu3) v(code_pu2) v(code_pu1) v(code_pu0)
+ v(code_pd4) v(code_pd3) v(code_pd2) v(code_pd1) v(code_pd0)
.endc

.end
