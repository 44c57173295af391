# Timing constraints of the trim logic.
current_design devra_trim

set clk_period 100.0
create_clock -name trim_clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks trim_clk]

# Early and late derate on cells and nets, clock and data.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Tester pins and the bias detector's bias_ok, asynchronous to clk, each
# through a two-flop synchroniser (rst_n: asserted asynchronously, released
# through two flops).
set async_inputs [get_ports {rst_n start bias_ok fuse_en}]
set_false_path -from $async_inputs

# cmp: the comparator's SR latch, set while cmp_clk (a flop of this clock) is
# high and sampled as cmp_clk falls: it arrives within half a period, never
# before cmp_clk's flop and the latch have switched.
set_input_delay -max [expr {$clk_period * 0.5}] -clock trim_clk [get_ports cmp]
set_input_delay -min 0.5 -clock trim_clk [get_ports cmp]

# fuse[4:0]: static fuse bits, timed through the code mux all the same.
set_input_delay -max [expr {$clk_period * 0.2}] -clock trim_clk [get_ports {fuse[*]}]
set_input_delay -min 0.0 -clock trim_clk [get_ports {fuse[*]}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]

# Outputs drive the level shifters, the comparator's clock and the header:
# a fifth of the period for their wiring and the analog's capture.
set_output_delay -max [expr {$clk_period * 0.2}] -clock trim_clk [all_outputs]
set_output_delay -min 0.0 -clock trim_clk [all_outputs]
set_load 0.02 [all_outputs]
