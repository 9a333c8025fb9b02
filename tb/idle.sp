* VDDIO current with the pad static

.include harness.spice
.param vdd=1.8 vddio=3.3

* Quiet supplies, reset released between clock edges
vgate_rise gate_rise 0 0
vgate_fall gate_fall 0 0
vrst rst_source 0 pwl(0 0 175n 0 175.5n {vdd})

* Pad driven low and held
cpad pad 0 10p
vdin din 0 0
voe oe_source 0 pwl(0 0 1750n 0 1750.5n {vdd})
roe oe_source oe 50

.save v(vdd) v(clk) v(rst_n) v(done) i(vvddio)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 3250n
wrdata idle.txt v(vdd) v(clk) v(rst_n) v(done) i(vvddio)
.endc

.end
