current_design athermaltune_cal

# CLOCKS
create_clock -name clk_ref -period 20.0 [get_ports clk_ref]
# 182 MHz, above the divider's 180 MHz top.
create_clock -name div_clk -period 5.5 [get_ports div_clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set reference_inputs [get_ports {en rst_n target[*] force_band band_in[*]}]
set outputs [get_ports {band[*] done}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $outputs
set_input_delay -clock clk_ref -max 4.0 $reference_inputs
set_input_delay -clock clk_ref -min 0.0 $reference_inputs
set_output_delay -clock clk_ref -max 4.0 $outputs
set_output_delay -clock clk_ref -min 0.0 $outputs

# CROSSINGS
# The clocks are unrelated. The window enters div_clk through two flops, the counter's clear is released
# while the window is closed, and the count is read 2 periods after the window closes. Each crossing
# therefore has a datapath bound and no hold check.
set_max_delay -ignore_clock_latency 5.0 -from [get_clocks clk_ref] -to [get_clocks div_clk]
set_max_delay -ignore_clock_latency 5.0 -from [get_clocks div_clk] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks clk_ref]
# One path group each, so that the final checks report both crossings at each corner.
group_path -name window_into_div_clk -from [get_clocks clk_ref] -to [get_clocks div_clk]
group_path -name count_into_clk_ref -from [get_clocks div_clk] -to [get_clocks clk_ref]
