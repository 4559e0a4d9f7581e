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

# MACRO OUTPUT
# Q settles 15.92 ns after the CLK edge that registers a read, on the array40 bench at ss
# with PSEL 1 and code 14 uA (run of this branch at 06ee67e). PSEL 1 is the slowest
# setting that this clock serves. Q holds its old word until RP falls, 7.7 ns after the
# clock at the earliest (PSEL 0 at fs on the access bench), so the 5 ns budget stays as
# the hold-side delay.
set q_valid 15.92
set_input_delay -max $q_valid -clock clk [get_ports q*]
