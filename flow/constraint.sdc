# galcal constraints

current_design galcal

# 25 MHz clock
# Keep the name clk_period, because the kit's config.mk reads ABC's clock period
# from this line.
set clk_period 40.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# The logic around the block takes 30 % of the period at the inputs and 30 % at the
# outputs, and the remaining 40 % (16 ns) is left to galcal. The asynchronous start,
# cmp and rst_n are given the same delay rather than a false path, and their paths
# into the block are still timed.
set io_share 0.3
set_input_delay [expr {$io_share * $clk_period}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$io_share * $clk_period}] -clock clk [all_outputs]

# drive and load at the ports
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# The post-CTS repair and the slack check set ::clock_tree_built before they read
# this file, and then the clock must be the built tree's, not an ideal one.
if {[info exists ::clock_tree_built]} {
  set_propagated_clock [all_clocks]
}
