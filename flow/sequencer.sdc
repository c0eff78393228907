current_design sequencer

set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net delay
set_timing_derate -late 1.05
set_timing_derate -early 0.95

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# outputs
# ready is read by the chip's logic on clk, and the enables by the level shifters, about
# 10 fF of gates and as much again of wire
set_load 0.02 [all_outputs]
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# asynchronous inputs
# en and rst_n come from the chip with no relation to clk. en passes the two-flop
# synchroniser, and after either is released every register but the first synchroniser
# stage loads its cleared value at the next edge, so a recovery miss there is harmless.
# The max delay replaces their setup and recovery checks and bounds their wiring inside
# the block for the chip's budget, and hold and removal are cut. The input delay only
# gives them a clock, so no endpoint is left unconstrained.
set async_inputs [get_ports {en rst_n}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
