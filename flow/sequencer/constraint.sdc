# korlin_sequencer constraints
current_design korlin_sequencer

create_clock -name clkg -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clkg]
set_clock_uncertainty -hold 0.1 [get_clocks clkg]
set_clock_transition 0.5 [get_clocks clkg]

# EN and TRIP arrive asynchronously and each meets a synchroniser first.
set_false_path -from [get_ports {en trip}]

set_input_transition 0.5 [get_ports {en trip}]
set_load 0.02 [all_outputs]
set_output_delay 10 -clock clkg [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
