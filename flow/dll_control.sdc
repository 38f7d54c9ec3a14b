current_design dll_control

# CLOCKS
# clk_logic is the reference divided by 8, 2000 ps at the highest reference of 4.0 GHz.
# clk_bus is the host's bus clock, timed at 1 GHz, the fastest bus that the watchdog's
# reset count serves.
set logic_period 2000
set bus_period 1000

create_clock -name clk_logic -period $logic_period [get_ports clk_logic]
create_clock -name clk_bus -period $bus_period [get_ports clk_bus]
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CLOCK CROSSINGS
# The two clocks come from unrelated sources. Every path between them is a request or an
# acknowledge through a two-flop synchroniser, a multi-bit hold or snapshot register that the
# handshake keeps stable while the other side copies it, the reference lost flag into the
# sequencer's reset synchroniser, or the meter's divided clock into its synchroniser.
set_clock_groups -asynchronous -group [get_clocks clk_logic] -group [get_clocks clk_bus]

# ASYNCHRONOUS INPUTS
# rst_n reaches only the asynchronous resets of the reset synchronisers, and each q bit comes
# from the tap sampler on ph0 through its own two-flop synchroniser, so no path from them is timed.
set_false_path -from [get_ports {rst_n q[*]}]

# WINDOW COMPARATOR
# lo and hi change after the comparator's decision on the rising edge of clk_logic and are
# taken on the falling edge.
set_input_delay -clock clk_logic -max [expr 0.3 * $logic_period] [get_ports {lo hi}]
set_input_delay -clock clk_logic -min 0 [get_ports {lo hi}]

# CONTROLS TO THE LINE, PUMP AND PFD
set logic_outputs [get_ports {code[*] icp[*] preset pfd_en locked}]
set_output_delay -clock clk_logic -max [expr 0.2 * $logic_period] $logic_outputs
set_output_delay -clock clk_logic -min 0 $logic_outputs

# HOST BUS
set bus_inputs [get_ports {addr[*] wdata[*] write}]
set_input_delay -clock clk_bus -max [expr 0.3 * $bus_period] $bus_inputs
set_input_delay -clock clk_bus -min 0 $bus_inputs
set_output_delay -clock clk_bus -max [expr 0.3 * $bus_period] [get_ports {rdata[*]}]
set_output_delay -clock clk_bus -min 0 [get_ports {rdata[*]}]

# DRIVE AND LOAD
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2 [all_outputs]
