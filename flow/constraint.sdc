# gurquad_ctrl at 32 MHz
current_design gurquad_ctrl

set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# enable_req is asynchronous and lands on the synchroniser alone
set_false_path -from [get_ports enable_req]

# rst_n is asserted at any time, but its release is timed against clk
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports rst_n]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {bias_en lo_en ready}]

set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 [all_inputs -no_clocks]

# 5 % on every cell and wire delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
