# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# SYNCHRONOUS INPUTS
# The reset and the mode bit come from registers on the same clock outside the block.
set_input_delay -clock clk -max 2.0 [get_ports {rst_n ms_en}]
set_input_delay -clock clk -min 0.1 [get_ports {rst_n ms_en}]

# COMPARATOR INPUTS
# CMP may change at any instant and reaches only the first stage of its column's synchroniser, so it
# has no hold check. The 1 ns bound keeps each wire within a tenth of a clock, so the columns sample
# their crossings alike and the synchroniser keeps nearly the whole period to settle.
set_max_delay 1.0 -ignore_clock_latency -from [get_ports {cmp[*]}]
set_false_path -hold -from [get_ports {cmp[*]}]

# OUTPUTS
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# STROBES
# The flow places two of the block's eight columns. Every strobe also leaves on a port that carries the
# input load of the other six (at most 12 fF a column in the synthesized netlist), so the sequencer is
# timed driving the whole block.
set_load 0.080 [get_ports {ramp_closing[*] window[*] equalise[*] line_start preset sig_phase decide}]
