* Data at 50 MHz into 10 pF

.include harness.spice
.param vdd=1.8 vddio=3.3
* Squares never start, so their edges set no breakpoints
.param square_start=1

* Quiet supplies, reset released between clock edges
vgate_rise gate_rise 0 0
vgate_fall gate_fall 0 0
vrst rst_source 0 pwl(0 0 175n 0 175.5n {vdd})

* Pad load
cpad pad 0 10p

* Enable after done, then a 50 MHz pattern in fast mode
* oe falls after the fast burst, slew rises while oe is low, and the same pattern continues in slow mode.
.param slew_rise=2080n
voe oe_source 0 pwl(0 0 1950n 0 1950.5n {vdd} 2075n {vdd} 2075.5n 0 2085n 0 2085.5n {vdd})
roe oe_source oe 50
vdin din_source 0 pulse(0 {vdd} 1960n 0.5n 0.5n 9.5n 20n)
rdin din_source din 50

.save v(vdd) v(vddio) v(vssd) v(clk) v(rst_n) v(done) v(din) v(oe) v(slew) v(pad)
+ v(xdut.gp_base) v(xdut.gp0) v(xdut.gp1) v(xdut.gp2) v(xdut.gp3) v(xdut.gp4)
+ v(xdut.gn_base) v(xdut.gn0) v(xdut.gn1) v(xdut.gn2) v(xdut.gn3) v(xdut.gn4)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 2210n 0 5n
wrdata data.txt v(vdd) v(vddio) v(vssd) v(clk) v(rst_n) v(done) v(din) v(oe) v(slew) v(pad)
+ v(xdut.gp_base) v(xdut.gp0) v(xdut.gp1) v(xdut.gp2) v(xdut.gp3) v(xdut.gp4)
+ v(xdut.gn_base) v(xdut.gn0) v(xdut.gn1) v(xdut.gn2) v(xdut.gn3) v(xdut.gn4)
.endc

.end
