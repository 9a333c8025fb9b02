* Clock stopped in the pull-down phase, then restarted

.include ../ip/legs.spice
.include ../ip/predriver.spice
.include ../ip/zq_driver.spice
.param vdd=1.8 vddio=3.3

* Supplies
vvddio vddio 0 {vddio}
vvdd vdd 0 {vdd}
vvssd vssd 0 0

* Clock through 50 ohm in two bursts
* The first burst ends low after its rising edge at 1500 ns, the second pull-down decision.
* The second starts at 8 us, long after the monitor has timed out at every corner.
vclk_first clk_first 0 pulse(0 {vdd} 100n 0.5n 0.5n 49.5n 100n 15)
vclk_second clk_source clk_first pulse(0 {vdd} 8u 0.5n 0.5n 49.5n 100n 30)
rclk clk_source clk 50

* Reset released once, between clock edges
vrst rst_source 0 pwl(0 0 175n 0 175.5n {vdd})
rrst rst_source rst_n 50

* Board resistor on ZQ
rzq zq 0 200
czq zq 0 2p

* Pad idle
cpad pad 0 10p
vdin din 0 0
voe oe 0 0

* Fast edges
vslew slew_source 0 0
rslew slew_source slew 50

* No recalibration request
vrecal recal 0 0

* Driver
xdut vddio vdd 0 vssd pad zq din oe slew recal clk rst_n done cal_err busy
+ code_pu4 code_pu3 code_pu2 code_pu1 code_pu0 code_pd4 code_pd3 code_pd2 code_pd1 code_pd0 zq_driver

.save v(vdd) v(vddio) v(clk) v(rst_n) v(done) v(cal_err) i(vvddio) v(xdut.lost) v(xdut.en_bias)
+ v(code_pu4) v(code_pu3) v(code_pu2) v(code_pu1) v(code_pu0)
+ v(code_pd4) v(code_pd3) v(code_pd2) v(code_pd1) v(code_pd0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 10u 0 5n
wrdata clock_stop.txt v(vdd) v(vddio) v(clk) v(rst_n) v(done) v(cal_err) i(vvddio) v(xdut.lost) v(xdut.en_bias)
+ v(code_pu4) v(code_pu3) v(code_pu2) v(code_pu1) v(code_pu0)
+ v(code_pd4) v(code_pd3) v(code_pd2) v(code_pd1) v(code_pd0)
.endc

.end
