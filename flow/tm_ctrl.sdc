current_design tm_ctrl

set period 20.833
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# dp and dn settle about 9 ns before the edge that takes them
set_input_delay [expr {$period - 9.0}] -clock clk [get_ports {dp dn}]

# tester pins are asynchronous and pass through synchronisers
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports {tm_en tm_sel* rst_n}]

set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs -no_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
