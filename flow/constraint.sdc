# SCPA sequencer constraints
current_design scpa_ctrl

# TCK runs at 50 to 100 kHz, but the clock is held to 20 ns. At the tester's 10 us the slack would be
# almost the whole period whatever the logic did, and would hide a slow or unbalanced path.
set period 20.0
create_clock -name tck -period $period [get_ports tck]

# tester inputs, baseband code and core pins
set inputs [delete_from_list [all_inputs] [get_ports tck]]
set_input_delay [expr {0.2 * $period}] -clock tck $inputs
set_output_delay [expr {0.2 * $period}] -clock tck [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.02 [all_outputs]

# derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
