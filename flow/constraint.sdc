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

# CLOCK STOP
# TM changes at any point of the CLK period, so the gating check inferred at the AND that stops CLK
# in normal mode is cut with a false path. A change while CLK is high is taken by the clock gate
# behind it and by the reset synchroniser, as the comment at the clock gate in the RTL explains.
# The flow's own SDC writer drops set_disable_inferred_clock_gating, after which hold repair
# chains buffers on TM.
set_false_path -from [get_ports tm] -to [get_pins clock_stop/A]
