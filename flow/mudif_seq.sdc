# MUDIF sequencer constraints

current_design mudif_seq

set clk_period 20.0
set io_fraction 0.2

# Clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Derate both corners by 5%
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Port drive, load and fanout
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 16 [current_design]

# Port delays
set inputs [get_ports {rst_n enable trim_in[*]}]
set outputs [all_outputs]
set_input_delay -clock clk -max [expr {$clk_period * $io_fraction}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {$clk_period * $io_fraction}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# The reset, enable and trim pins are asynchronous to clk (two-stage
# synchronisers, or quasi-static while asleep), so only their setup bound is kept.
set_false_path -hold -from $inputs
