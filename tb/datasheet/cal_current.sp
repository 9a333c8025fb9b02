* Calibration with ripple and bounce, replica currents saved

.include ../harness.spice
.param vdd=1.8 vddio=3.3
.param ripple=0.1 bounce=0.05

* Ripple on from the start, supply falling at each strobe
vgate_rise gate_rise 0 0
vgate_fall gate_fall 0 pwl(0 1 1940n 1 1941n 0)

* Reset released between clock edges
vrst rst_source 0 pwl(0 0 175n 0 175.5n {vdd})

* Pad held at VDDIO/2
vpad pad 0 {vddio/2}

* Drive high, then low, after done
vdin din_source 0 pwl(0 0 1950n 0 1950.5n {vdd} 2050n {vdd} 2050.5n 0)
rdin din_source din 50
voe oe_source 0 pwl(0 0 1950n 0 1950.5n {vdd})
roe oe_source oe 50

.save v(vdd) v(vddio) v(clk) v(rst_n) v(done) v(cal_err) v(din) v(pad) i(vpad) i(vvddio)
+ v(zq) v(xdut.mid) v(xdut.en_rpu1) v(xdut.en_rpu2) v(xdut.en_rpd)
+ v(code_pu4) v(code_pu3) v(code_pu2) v(code_pu1) v(code_pu0)
+ v(code_pd4) v(code_pd3) v(code_pd2) v(code_pd1) v(code_pd0)
+ v(xdut.rpu4) v(xdut.rpu3) v(xdut.rpu2) v(xdut.rpu1) v(xdut.rpu0)
+ v(xdut.rpd4) v(xdut.rpd3) v(xdut.rpd2) v(xdut.rpd1) v(xdut.rpd0) v(xdut.cmp)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 2150n 0 5n
wrdata cal.txt v(vdd) v(vddio) v(clk) v(rst_n) v(done) v(cal_err) v(din) v(pad) i(vpad) i(vvddio)
+ v(zq) v(xdut.mid) v(xdut.en_rpu1) v(xdut.en_rpu2) v(xdut.en_rpd)
+ v(code_pu4) v(code_pu3) v(code_pu2) v(code_pu1) v(code_pu0)
+ v(code_pd4) v(code_pd3) v(code_pd2) v(code_pd1) v(code_pd0)
+ v(xdut.rpu4) v(xdut.rpu3) v(xdut.rpu2) v(xdut.rpu1) v(xdut.rpu0)
+ v(xdut.rpd4) v(xdut.rpd3) v(xdut.rpd2) v(xdut.rpd1) v(xdut.rpd0) v(xdut.cmp)
.endc

.end
