# Search logic timing

set period 100.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The latch decides on the falling edge and resolves within 2 ns.
set_input_delay -clock clk -clock_fall -max 2.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.2 [get_ports cmp]

# Leave the reset and clock-monitor inputs untimed
# Both assert at any time and only reach the release synchronisers, whose second
# flops release the registers on the clock, so those paths alone are timed.
set_input_delay -clock clk 0.0 [get_ports {rst_n clk_lost}]
set_false_path -from [get_ports {rst_n clk_lost}]

# Leave the request and output enable untimed
# Both are asynchronous to clk and each reaches only the first flop of its
# two-flop synchroniser.
set_input_delay -clock clk 0.0 [get_ports {recal oe}]
set_false_path -from [get_ports {recal oe}]

# A code must reach its level shifter within 10 ns of the rising edge, so the
# replica settles before the strobe.
set_output_delay -clock clk -max [expr $period - 10.0] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
