current_design counter

# CLOCKS
create_clock -name lclk -period 20 [get_ports lclk]
create_clock -name tclk -period 1000 [get_ports tclk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set tester_inputs [get_ports {win[*] lo[*] hi[*]}]
set tester_outputs [get_ports {pass done count[*]}]
set_input_delay -clock tclk -max 200 $tester_inputs
set_input_delay -clock tclk -min 0 $tester_inputs
set_output_delay -clock tclk -max 200 $tester_outputs
set_output_delay -clock tclk -min 0 $tester_outputs

# RESET
# The test pin is released with no relation to either clock, and each domain leaves reset
# through its own two-flop synchronizer, so the pin is held to one VCO period at the recovery
# checks and its removal checks are dropped. The input delay only gives the pin a clock.
set_input_delay -clock tclk 0 [get_ports test]
set_max_delay -ignore_clock_latency 20 -from [get_ports test]
set_false_path -hold -from [get_ports test]

# CROSSINGS
# The two clocks are asynchronous. Window crosses into lclk, and ready and finished cross into
# tclk, each through two flops. The count and the overflow flag are taken into tclk without a
# synchronizer, but only after finished has crossed, by which time they have been static for at
# least two tester cycles, so no path between the clocks needs a setup relation. One VCO period
# bounds them all to keep the crossing wires short, and their hold checks are removed.
set_max_delay -ignore_clock_latency 20 -from [get_clocks tclk] -to [get_clocks lclk]
set_max_delay -ignore_clock_latency 20 -from [get_clocks lclk] -to [get_clocks tclk]
set_false_path -hold -from [get_clocks tclk] -to [get_clocks lclk]
set_false_path -hold -from [get_clocks lclk] -to [get_clocks tclk]
