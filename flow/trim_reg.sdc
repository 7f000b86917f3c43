current_design trim_reg

# 50 MHz, i/o at a fifth of the period
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay [expr {0.2 * $clk_period}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
