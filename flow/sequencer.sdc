current_design sequencer

set clock_period 20.0

create_clock -name test_clk -period $clock_period [get_ports test_clk]

# the tester sets key_in and releases rst_n on the falling edge
set_input_delay [expr {0.5 * $clock_period}] -clock test_clk [get_ports {rst_n key_in}]
set_output_delay [expr {0.2 * $clock_period}] -clock test_clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {rst_n key_in}]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
