# Test-mode controller constraints, for the flow and for the corner reports
source /opt/signoff/sdc.tcl

set period 488.28125
set async_inputs [get_ports {rst tm0 tm1}]
set outputs [get_ports {int1_rst int1_hold dac1_mid buf_en}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

# Derate every cell and net by 5%, early and late, for on-chip variation.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets against the mean clock arrival
set outside [at_mean_arrival clk]

# The tester drives rst, tm0 and tm1 with no relation to clk, and each feeds a synchronizer.
# We bound only the wire from the pad to the first stage, and drop the hold check.
set_input_delay {*}$outside 0.0 $async_inputs
set_max_delay -ignore_clock_latency -from $async_inputs 20.0
set_false_path -hold -from $async_inputs

# Outputs settle 100 ns ahead of the next edge, a margin for the clock generator's retiming latches.
set_output_delay {*}$outside -max 100.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
