current_design tx_sequencer

# CLOCK
create_clock -name clk -period 5.0 [get_ports clk]

# DERATES
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# INPUTS
# Every other input is launched by a register of the same clock next to the
# block, so a fifth of the period is left for its clock-to-output and wire.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock clk -max 1.0 $inputs
set_input_delay -clock clk -min 0.1 $inputs

# OUTPUTS
# The enables drive the 1.8 V buffers ahead of the level shifters. 10 fF covers
# a buffer input and its wire, and a fifth of the period is kept for the buffer.
set_load 0.010 [all_outputs]
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
