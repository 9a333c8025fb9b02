* Calibration with the ZQ pin open or shorted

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

* Leave ZQ open
alterparam zq_ohm=1e9
reset
tran 0.5n 1750n
wrdata zq_open.txt v(vdd) v(vddio) v(clk) v(rst_n) v(done) v(cal_err)
+ v(code_pu4) v(code_pu3) v(code_pu2) v(code_pu1) v(code_pu0)
+ v(code_pd4) v(code_pd3) v(code_pd2) v(code_pd1) v(code_pd0)

* Short ZQ to VSSA
alterparam zq_ohm=0.01
reset
tran 0.5n 1750n
wrdata zq_short.txt v(vdd) v(vddio) v(clk) v(rst_n) v(done) v(cal_err)
+ v(code_pu4) v(code_pu3) v(code_pu2) v(code_pu1) v(code_pu0)
+ v(code_pd4) v(code_pd3) v(code_pd2) v(code_pd1) v(code_pd0)
.endc

.end
