* Pad current against pad voltage at the calibrated codes

.include harness.spice
.param vdd=1.8 vddio=3.3
* Squares never start, so their edges set no breakpoints
.param square_start=1

* Quiet supplies, reset released between clock edges
vgate_rise gate_rise 0 0
vgate_fall gate_fall 0 0
vrst rst_source 0 pwl(0 0 175n 0 175.5n {vdd})

* Enable after done, pull-up first, pull-down from 4300 ns
voe oe_source 0 pwl(0 0 1950n 0 1950.5n {vdd})
roe oe_source oe 50
vdin din_source 0 pwl(0 0 1950n 0 1950.5n {vdd} 4300n {vdd} 4300.5n 0)
rdin din_source din 50

* Pad sweep through 1 ohm, the same for each half
* Each half gets a 1 us ramp up and down, to read the DC current, then a 10 ns ramp
* up and down, to read the pad capacitance from the difference.
.param first=2050n half=2350n
vsweep sweep 0 pwl(
+ 0 0
+ {first} 0 {first+1000n} {vddio} {first+1050n} {vddio} {first+2050n} 0
+ {first+2100n} 0 {first+2110n} {vddio} {first+2160n} {vddio} {first+2170n} 0
+ {first+half} 0 {first+half+1000n} {vddio} {first+half+1050n} {vddio} {first+half+2050n} 0
+ {first+half+2100n} 0 {first+half+2110n} {vddio} {first+half+2160n} {vddio} {first+half+2170n} 0)
rsweep sweep pad 1

.save v(vdd) v(vddio) v(clk) v(rst_n) v(done) v(cal_err) v(din) v(sweep) v(pad) i(vsweep)
+ v(code_pu4) v(code_pu3) v(code_pu2) v(code_pu1) v(code_pu0)
+ v(code_pd4) v(code_pd3) v(code_pd2) v(code_pd1) v(code_pd0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 6650n 0 5n
wrdata iv.txt v(vdd) v(vddio) v(clk) v(rst_n) v(done) v(cal_err) v(din) v(sweep) v(pad) i(vsweep)
+ v(code_pu4) v(code_pu3) v(code_pu2) v(code_pu1) v(code_pu0)
+ v(code_pd4) v(code_pd3) v(code_pd2) v(code_pd1) v(code_pd0)
.endc

.end
