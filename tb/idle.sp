* VDDIO current with the pad static

.include harness.spice
.param vdd=1.8 vddio=3.3
* Squares never start, so their edges set no breakpoints
.param square_start=1

* Quiet supplies, reset released between clock edges
vgate_rise gate_rise 0 0
vgate_fall gate_fall 0 0
vrst rst_source 0 pwl(0 0 175n 0 175.5n {vdd})

* Pad driven low, then high
cpad pad 0 10p
voe oe_source 0 pwl(0 0 1950n 0 1950.5n {vdd})
roe oe_source oe 50
vdin din_source 0 pwl(0 0 3000n 0 3000.5n {vdd})
rdin din_source din 50

.save v(vdd) v(clk) v(rst_n) v(done) v(din) i(vvddio)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 4050n 0 5n
wrdata idle.txt v(vdd) v(clk) v(rst_n) v(done) v(din) i(vvddio)
.endc

.end
