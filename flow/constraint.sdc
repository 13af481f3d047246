current_design enarep_ctrl

# CLOCK
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# PORTS
# The tester launches every input from its own clock. CMP is asynchronous in use, and its first
# synchroniser flop still gets the same budget.
set io_delay [expr {$clk_period * 0.2}]
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
