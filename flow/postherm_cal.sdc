# calibration logic constraints

# 32.768 kHz clock, times in ns
set clk_period 30517.578
set half_period [expr {$clk_period / 2}]
create_clock -name clk -period $clk_period [get_ports clk]

# The kit Liberty stops at 1.08 V and the logic runs down to 0.75 V, where the tree is several
# times slower. The hold uncertainty stands for that skew and must stay at least equal to the
# insertion delay that the flow script measures on the routed tree.
set hold_uncertainty 0.6
set_clock_uncertainty -hold $hold_uncertainty [get_clocks clk]

# propagated clock once the tree exists
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# 5 % derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The comparator decides after STROBE rises on a falling edge, and CMP is taken on the next
# rising edge, so it may settle until 200 ns before that edge.
set settle 200.0
set_input_delay -clock clk -clock_fall -max [expr {$half_period - $settle}] [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp]

# The host releases RST_N from 200 ns after a falling edge to 200 ns before the next rising
# edge, so that recovery and removal hold on both edges.
set_input_delay -clock clk -clock_fall -max [expr {$half_period - $settle}] [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min $settle [get_ports rst_n]

# Every output settles within 200 ns of the edge that moves it. EQ and STROBE move on both
# edges, so each output is held to both.
set outputs [all_outputs]
set_output_delay -clock clk -max [expr {$half_period - $settle}] $outputs
set_output_delay -clock clk -clock_fall -max [expr {$half_period - $settle}] -add_delay $outputs

# The switches and drivers behind the outputs sample nothing at a clock edge, so the outputs
# carry no hold check. Without this, the hold uncertainty would put delay cells on every output.
set_false_path -hold -to $outputs
