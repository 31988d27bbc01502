# BIST clock: a 1.2 V copy of the 200 ns modulator clock, rising at 150 ns
create_clock -name bist_clock -period 200 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks bist_clock]
set_clock_transition 1.0 [get_clocks bist_clock]

# 5% on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# bs_core leaves lvldn between 90 and 120 ns, 140 to 170 ns after the previous edge
set_input_delay -max 170 -clock bist_clock [get_ports bs_core]
set_input_delay -min 140 -clock bist_clock [get_ports bs_core]

# rst_n is released away from the edge
set_input_delay 100 -clock bist_clock [get_ports rst_n]

# the words are read in the same domain, on the next edge
set_output_delay 100 -clock bist_clock [get_ports {word* valid}]

set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
