# ctrl: one 100 kHz clock on the clk port, gated inside by a latch and an AND; pd, biasok, range_select,
# clock_lost and over are asynchronous to it (over settles some 50 ns after a rise and is taken at the fall)
current_design ctrl

set clk_period 10000
set io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# driven by small buffers of the analog blocks; each output drives a few gates and a wire
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set async_inputs [get_ports {pd biasok range_select clock_lost over}]
set outputs [get_ports {ready ovr core_range}]

# port budgets from the mean clock arrival at the registers ('-clock clk' before the tree)
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set io_delay [expr {$io_pct * $clk_period}]
set_input_delay {*}$outside -max $io_delay $async_inputs
set_input_delay {*}$outside -min 0 $async_inputs
set_output_delay {*}$outside -max $io_delay $outputs
set_output_delay {*}$outside -min 0 $outputs

# asynchronous to clk, into two-flop synchronisers or the clear (whose release finds D = cleared value): no hold or removal relation
set_false_path -hold -from $async_inputs
