# pdsm_digital constraints

# Bench clock, 1.344 MHz
create_clock -name clk -period 744.048 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and nets 5%, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# Comparator decision, settled a tick before it is sampled
set_input_delay -clock clk -max 150 [get_ports cmp_q]
set_input_delay -clock clk -min 0 [get_ports cmp_q]
set_output_delay -clock clk -max 150 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# rst_n asserts at any time and its release is synchronised inside, so no path
# from it has a timing requirement.
set_input_delay -clock clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
