# kuio_bank_core timing constraints

current_design kuio_bank_core

# clock the registers at 100 MHz
set clk_period 10.0
create_clock -name core_clock -period $clk_period [get_ports clk]

# budget a fifth of the period outside the block
set io_delay [expr {$clk_period * 0.2}]
set_input_delay $io_delay -clock core_clock [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay $io_delay -clock core_clock [all_outputs]

# load each output with a level-shifter input and its wire
set_load 0.01 [all_outputs]

# time nothing from the pad inputs, which the two-flop synchroniser takes asynchronously
set_false_path -from [get_ports {rx[*]}]
