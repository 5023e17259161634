current_design marvix_decimator

create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# a, b and chop come from the samplers' flip-flops on the same clock
set inputs [get_ports {a[*] b[*] chop rst_n}]
set_input_delay -max 15.0 -clock clk $inputs
set_input_delay -min 0.2 -clock clk $inputs
set_input_transition 0.5 $inputs

set_output_delay -max 15.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
