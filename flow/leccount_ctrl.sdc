# leccount controller constraints

# Clocks
create_clock -name clk -period 50 [get_ports clk]
create_clock -name pulse -period 33.3 [get_ports pulse]
set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate cells and wires
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Budget the ports against the tree's mean arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max 10 $inputs
set_input_delay {*}$outside -min 1 $inputs
set_output_delay {*}$outside -max 10 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# The Gray count crosses into clk with no fixed phase, so it is bounded
# rather than timed. One pulse period from the counter to the first
# synchroniser stage keeps the bus skew under one code step. The same bound
# holds the pulse level, which the stuck check compares with that count.
set_max_delay -ignore_clock_latency 33.3 -from [get_clocks pulse] -to [get_clocks clk]
set_false_path -hold -from [get_clocks pulse] -to [get_clocks clk]

# The pulse counter leaves reset in the blank that follows, which discards
# whatever it counts, so the release of its reset is not timed against pulse.
# That release comes from the last stage of the reset synchroniser in clk.
set_false_path -from [get_cells {reset_sync[1]*}] -to [get_clocks pulse]

# pd and sel_code may change at any clk phase and pass two flip-flops (pd
# through its catch flip-flop first), so their hold at the first stage is no
# check. Their setup keeps the budget.
set_false_path -hold -from [get_ports {pd sel_code*}] -to [get_cells {pd_sync[0]* code_capture*}]
