* Calibration with the ZQ pin open, then shorted

.include harness.spice
.param vdd=1.8 vddio=3.3
* Squares never start, so their edges set no breakpoints
.param square_start=1
.param zq_ohm=1e9

* Two calibrations, ZQ open and then shorted to VSSA
* Icarus runs once in an ngspice process, so both share one transient.
vrst rst_source 0 pwl(0 0 175n 0 175.5n {vdd} 2000n {vdd} 2000.5n 0 2075n 0 2075.5n {vdd})
vshort short 0 pwl(0 0 2010n 0 2011n 1)
szq zq 0 short 0 zq_short
.model zq_short sw vt=0.5 vh=0.1 ron=0.01 roff=1e9

* Quiet supplies, pad idle
vgate_rise gate_rise 0 0
vgate_fall gate_fall 0 0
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
tran 1n 3950n 0 5n
wrdata zq_fault.txt v(vdd) v(vddio) v(clk) v(rst_n) v(done) v(cal_err)
+ v(code_pu4) v(code_pu3) v(code_pu2) v(code_pu1) v(code_pu0)
+ v(code_pd4) v(code_pd3) v(code_pd2) v(code_pd1) v(code_pd0)
.endc

.end
