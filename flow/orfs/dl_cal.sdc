current_design dl_cal

# clocks
create_clock -name clk_ref -period 25 [get_ports clk_ref]
create_clock -name div -period 10 [get_ports div]

# div is the prescaled VCO and has no phase relation to clk_ref. The window
# and the count cross on two-flop synchronisers.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks div]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ports
# the other ports get a fifth of clk_ref (5 ns) outside the block, a buf_4 drive and 10 fF
set inputs [all_inputs -no_clocks]
set_input_delay 5 -clock clk_ref $inputs
set_output_delay 5 -clock clk_ref [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
