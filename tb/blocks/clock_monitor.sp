* Missing-clock monitor

.include ../../ip/clock_monitor.spice
.param vdd=1.8

* Supplies
* The monitor has its own VDD source, so its current is read apart from the buffers.
vvdd vdd 0 {vdd}
vvdd_dut vdd_dut 0 {vdd}
vvssd vssd 0 0

* Build the clock from segments in series
* While disabled, the clock is stopped low to 3 us and high to 6 us. It then runs at 10 MHz with 50, 40
* and 60% duty from 6.1 to 21.1 us, stops low to 29.1 us, runs at 50% to 31.1 us and stops high to the end.
vclk_hold clk_a 0 pulse(0 {vdd} 3u 0.5n 0.5n 2.9995u 100u 1)
vclk_half clk_b clk_a pulse(0 {vdd} 6.1u 0.5n 0.5n 49.5n 100n 50)
vclk_short clk_c clk_b pulse(0 {vdd} 11.1u 0.5n 0.5n 39.5n 100n 50)
vclk_long clk_d clk_c pulse(0 {vdd} 16.1u 0.5n 0.5n 59.5n 100n 50)
vclk_restart clk_e clk_d pulse(0 {vdd} 29.1u 0.5n 0.5n 49.5n 100n 20)
vclk_stop clk_source clk_e pulse(0 {vdd} 31.1u 0.5n 0.5n 100u 200u 1)
rclk clk_source clk_raw 50
xbuf_clk clk_raw vssd vssd vdd vdd clk sky130_fd_sc_hd__buf_2

* Raise enable from 6.05 to 39.1 us
ven en_source 0 pulse(0 {vdd} 6.05u 0.5n 0.5n 33.0495u 100u 1)
ren en_source en_raw 50
xbuf_en en_raw vssd vssd vdd vdd enable sky130_fd_sc_hd__buf_2

* Monitor
xdut lost clk enable vdd_dut vssd clock_monitor

* Load lost with the estimated wire to the bridge input
cwire lost vssd 5f

.save v(clk) v(enable) v(lost) v(xdut.ramp_low) v(xdut.ramp_high) i(vvdd_dut) v(vdd_dut)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 40u 0 1n
wrdata clock_monitor.txt v(clk) v(enable) v(lost) v(xdut.ramp_low) v(xdut.ramp_high) i(vvdd_dut) v(vdd_dut)
.endc

.end
