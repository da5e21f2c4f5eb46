current_design sequencer

# CLOCK
create_clock -name clk -period 7.8125 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# RESET
# RST_N is released from a register on CLK, so its recovery and removal
# checks are timed against that edge.
set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.2 [get_ports rst_n]

# OUTPUTS
# FRAME is launched on the falling edge, so its 2.0 ns budget is taken from
# a half-cycle path (3.9 ns) and leaves 1.9 ns inside the block.
set_output_delay -clock clk -max 2.0 [get_ports {code frame}]
set_output_delay -clock clk -min 0.0 [get_ports {code frame}]

# DERATE
set_timing_derate -late 1.05
set_timing_derate -early 0.95
