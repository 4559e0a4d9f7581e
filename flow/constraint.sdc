current_design nouread_seq

# CLOCK
# 25 ns is the 40 MHz stretch; the nominal read clock is 20 MHz.
set period 25.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set budget [expr {0.2 * $period}]
set_input_delay $budget -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay $budget -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.02 [all_outputs]
