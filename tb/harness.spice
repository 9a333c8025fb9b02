* Driver testbench harness

.include ../ip/legs.spice
.include ../ip/zq_driver.spice

.param ripple=0 bounce=0 ripple_delay=150n zq_ohm=200

* Supplies with ripple and bounce
* Both squares step at every falling clock edge (150 ns, then every 100 ns)
* when ripple_delay is 150n, and half a square later when it is 140n.
vvddio vddio 0 {vddio}
vvdd vdd 0 pulse({vdd} {vdd-ripple} {ripple_delay} 0.5n 0.5n 9.5n 20n)
vvssd vssd 0 pulse(0 {bounce} {ripple_delay} 0.5n 0.5n 9.5n 20n)

* Clock and reset through 50 ohm
vclk clk_source 0 pulse(0 {vdd} 100n 0.5n 0.5n 49.5n 100n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 175n 0 175.5n {vdd})
rrst rst_source rst_n 50

* Board resistor on ZQ
rzq zq 0 {zq_ohm}
czq zq 0 2p

* Driver
xdut vddio vdd 0 vssd pad zq din oe clk rst_n done cal_err
+ code_pu4 code_pu3 code_pu2 code_pu1 code_pu0 code_pd4 code_pd3 code_pd2 code_pd1 code_pd0 zq_driver
