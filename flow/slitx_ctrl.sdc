# Slitx logic constraints

# Clocks
create_clock -name clk_sys -period 20.0 [get_ports clk_sys]
create_clock -name refclk -period 10.0 [get_ports refclk]

# div is timed at its fastest, band 0 at vmid at the fast corner with N = 5 (near 400 MHz).
create_clock -name div -period 2.5 [get_ports div]

# Propagate once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Register interface and controls
set config_inputs [get_ports {cfg_addr[*] cfg_wdata[*] cfg_we}]
set_input_delay -clock clk_sys -max 4.0 $config_inputs
set_input_delay -clock clk_sys -min 1.0 $config_inputs
set_output_delay -clock clk_sys -max 4.0 [all_outputs]
set_output_delay -clock clk_sys -min 0.0 [all_outputs]

# Asynchronous inputs
set_input_delay -clock clk_sys 0.0 [get_ports rst_n]
set_input_delay -clock refclk 0.0 [get_ports lead]

# rst_n asserts at once and releases through a reset synchroniser in each domain, so it has no
# hold relation to any clock. Bound it to 5 ns to keep the release skew between domains small.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# lead comes from the arbiter and can change at any time, and two flops on refclk sample it.
# Bound it to 2 ns so that it stays a short wire into the first flop.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports lead]
set_false_path -hold -from [get_ports lead]

# Clock crossings. The three clocks are unrelated, so every crossing drops its hold check and keeps
# a data-path bound without clock latency.

# clk_sys to refclk: request enters a two-flop synchroniser, and kind_held is taken directly
# because it settles two reference edges before request_ref moves. One reference period bounds both.
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks clk_sys] -to [get_clocks refclk]
set_false_path -hold -from [get_clocks clk_sys] -to [get_clocks refclk]

# refclk to clk_sys: acknowledge and the monitor's toggle enter two-flop synchronisers, and
# lead_total is read directly because it stopped changing a tail of four reference cycles and two
# synchroniser stages earlier. One reference period bounds all three.
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks refclk] -to [get_clocks clk_sys]
set_false_path -hold -from [get_clocks refclk] -to [get_clocks clk_sys]

# refclk to div: gate enters a two-flop synchroniser, and count_clear_n is the count's asynchronous
# clear, released while the gate is shut so that the count holds zero. One div period bounds both.
set_max_delay 2.5 -ignore_clock_latency -from [get_clocks refclk] -to [get_clocks div]
set_false_path -hold -from [get_clocks refclk] -to [get_clocks div]

# div to clk_sys: the count crosses in Gray code, which holds only while its bits arrive within one
# div period of each other.
set_max_delay 2.5 -ignore_clock_latency -from [get_clocks div] -to [get_clocks clk_sys]
set_false_path -hold -from [get_clocks div] -to [get_clocks clk_sys]
