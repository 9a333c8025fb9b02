* Idle-window recalibration after a VDDIO move

.include harness.spice
.param vdd=1.8 vddio=3.3
* Squares never start, so their edges set no breakpoints
.param square_start=1

* Timeline
* Each impedance window drives the pad high for 80 ns from its start, then low for 80 ns.
* The first request comes after oe has fallen at the pin, so the synchronised oe is low when
* the request is taken. oe rises again in the pull-up search of the second request, which
* aborts it on the third edge after the one that first sees oe high (6200 ns). The run stops
* 60 ns later, because the data burst after the abort costs more time points than the search.
.param window_start=1950n window_moved=3200n window_recal=5150n
.param recal_at=3375n recal_again=5325n abort_oe=5960n

* Move VDDIO by 0.3 V within its range, down from 3.3 and 3.6 V and up from 3.0 V
.param vddio_move_at=2150n vddio_ramp=1u vddio_move={vddio < 3.15 ? 0.3 : -0.3}

* Quiet supplies, reset released between clock edges
vgate_rise gate_rise 0 0
vgate_fall gate_fall 0 0
vrst rst_source 0 pwl(0 0 175n 0 175.5n {vdd})

* Hold the pad at VDDIO/2 until just before the abort
* The switch opens 10 ns before oe rises for the abort, so the burst sees the 10 pF alone.
cpad pad 0 10p
vpad pad held 0
shold held half hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.2 ron=10m roff=1e12
ehalf half 0 vddio 0 0.5
vhold hold 0 pwl(0 1 {abort_oe-10n} 1 {abort_oe-9.5n} 0)

* Enable the pad in three windows, then from the abort on
voe oe_source 0 pwl(0 0
+ {window_start} 0 {window_start+0.5n} {vdd} {window_start+160n} {vdd} {window_start+160.5n} 0
+ {window_moved} 0 {window_moved+0.5n} {vdd} {window_moved+160n} {vdd} {window_moved+160.5n} 0
+ {window_recal} 0 {window_recal+0.5n} {vdd} {window_recal+160n} {vdd} {window_recal+160.5n} 0
+ {abort_oe} 0 {abort_oe+0.5n} {vdd})
roe oe_source oe 50

* Drive data high then low in each window, then at 50 MHz from the abort on
* The burst source is in series with the window source, so their voltages add.
vdin_window din_window 0 pwl(0 0
+ {window_start-10n} 0 {window_start-9.5n} {vdd} {window_start+80n} {vdd} {window_start+80.5n} 0
+ {window_moved-10n} 0 {window_moved-9.5n} {vdd} {window_moved+80n} {vdd} {window_moved+80.5n} 0
+ {window_recal-10n} 0 {window_recal-9.5n} {vdd} {window_recal+80n} {vdd} {window_recal+80.5n} 0)
vdin_burst din_source din_window pulse(0 {vdd} {abort_oe+10n} 0.5n 0.5n 9.5n 20n)
rdin din_source din 50

.save v(vdd) v(vddio) v(clk) v(rst_n) v(done) v(busy) v(recal) v(oe) v(din) v(pad) i(vpad)
+ v(code_pu4) v(code_pu3) v(code_pu2) v(code_pu1) v(code_pu0)
+ v(code_pd4) v(code_pd3) v(code_pd2) v(code_pd1) v(code_pd0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 6260n 0 5n
wrdata recal.txt v(vdd) v(vddio) v(clk) v(rst_n) v(done) v(busy) v(recal) v(oe) v(din) v(pad) i(vpad)
+ v(code_pu4) v(code_pu3) v(code_pu2) v(code_pu1) v(code_pu0)
+ v(code_pd4) v(code_pd3) v(code_pd2) v(code_pd1) v(code_pd0)
.endc

.end
