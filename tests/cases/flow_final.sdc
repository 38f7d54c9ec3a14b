set_clock_groups -name group1 -asynchronous \
    -group [get_clocks {clk_logic}]\
    -group [get_clocks {clk_bus}]
set_load -pin_load 2.0000 [get_ports {locked}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
