* Driver testbench harness

.include ../ip/legs.spice
.include ../ip/predriver.spice
.include ../ip/zq_driver.spice

.param ripple=0 bounce=0 zq_ohm=200 square_start=0 slew_rise=1 recal_at=1 recal_again=2
.param vddio_move=0 vddio_move_at=1 vddio_ramp=1u

* Ripple squares
* square_fall steps up at every falling clock edge (150 ns, then every 100 ns), so the
* supply falls at each strobe; square_rise is half a square earlier, so the supply rises.
* A quiet deck sets square_start past its end, because every square edge is a breakpoint
* that shortens the time step even where the gates hold the ripple off.
vsquare_fall square_fall 0 pulse(0 1 {150n+square_start} 0.5n 0.5n 9.5n 20n)
vsquare_rise square_rise 0 pulse(0 1 {140n+square_start} 0.5n 0.5n 9.5n 20n)

* Supplies with ripple and bounce
* The deck sets gate_rise and gate_fall to 1 where the squares act. VDDIO ramps by vddio_move
* over vddio_ramp from vddio_move_at, which the default puts beyond any run.
vvddio vddio 0 dc {vddio} pwl(0 {vddio} {vddio_move_at} {vddio} {vddio_move_at+vddio_ramp} {vddio+vddio_move})
bvdd vdd 0 v={vdd} - {ripple}*(v(square_rise)*v(gate_rise) + v(square_fall)*v(gate_fall))
bvssd vssd 0 v={bounce}*(v(square_rise)*v(gate_rise) + v(square_fall)*v(gate_fall))

* Clock through 50 ohm
vclk clk_source 0 pulse(0 {vdd} 100n 0.5n 0.5n 49.5n 100n)
rclk clk_source clk 50

* Slew select through 50 ohm, low unless the deck sets slew_rise within the run
vslew slew_source 0 pwl(0 0 {slew_rise} 0 {slew_rise+0.5n} {vdd})
rslew slew_source slew 50

* Recalibration requests through 50 ohm, none unless the deck sets recal_at and recal_again within the run
vrecal recal_source 0 pwl(0 0 {recal_at} 0 {recal_at+0.5n} {vdd} {recal_at+400n} {vdd} {recal_at+400.5n} 0
+ {recal_again} 0 {recal_again+0.5n} {vdd} {recal_again+400n} {vdd} {recal_again+400.5n} 0)
rrecal recal_source recal 50

* Reset through 50 ohm
rrst rst_source rst_n 50

* Board resistor on ZQ
rzq zq 0 {zq_ohm}
czq zq 0 2p

* Driver
xdut vddio vdd 0 vssd pad zq din oe slew recal clk rst_n done cal_err busy
+ code_pu4 code_pu3 code_pu2 code_pu1 code_pu0 code_pd4 code_pd3 code_pd2 code_pd1 code_pd0 zq_driver
