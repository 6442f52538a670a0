current_design kerquad_sar

# CLOCK
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_input_transition 1.0 [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set inputs [get_ports {rst_n en bias_ok decision}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# INPUTS
# The strobe leaves through an up shifter (20 ns), the comparator decides (20 ns) and the down
# shifter returns the decision (20 ns), all inside the cycle that ends the strobe. The outputs get
# 30 ns of it and decision 50 ns, which leaves about 20 ns for the SAR's own paths.
set_input_delay -clock clk -max 50 [get_ports decision]
set_input_delay -clock clk -min 2 [get_ports decision]
set_input_delay -clock clk -max 20 [get_ports rst_n]
set_input_delay -clock clk -min 1 [get_ports rst_n]

# en and bias_ok are asynchronous and enter two-flop synchronisers, so they keep only a bound on
# their wire to the first stage and no hold check.
set_input_delay -clock clk 0 [get_ports {en bias_ok}]
set_max_delay -ignore_clock_latency 10 -from [get_ports {en bias_ok}]
set_false_path -hold -from [get_ports {en bias_ok}]

# OUTPUTS
set_output_delay -clock clk -max 30 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
