current_design test_ctrl

# VIRTUAL TESTER CLOCK
# The decode has no clock. A 20 ns virtual clock stands for a 50 MHz tester pin rate, the rate of a
# production tester's digital channels, so TEST and TSEL to the outputs get one pin cycle.
set clk_period 20
create_clock -name tester -period $clk_period

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]   ;# gates of one switch and its clamp

set_input_delay  -clock tester -max [expr 0.2 * $clk_period] [all_inputs]
set_input_delay  -clock tester -min 0 [all_inputs]
set_output_delay -clock tester -max [expr 0.2 * $clk_period] [all_outputs]
set_output_delay -clock tester -min 0 [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
