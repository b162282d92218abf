# 250 MHz at the block's clock pin; inputs and outputs budgeted at 20 % of the period
set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay  [expr 0.2 * $clk_period] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr 0.2 * $clk_period] -clock clk [all_outputs]
set_load 0.005 [all_outputs]
