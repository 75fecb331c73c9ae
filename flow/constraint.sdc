current_design test_logic

set period 3906.25
set io_fraction 0.2

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

set inputs [all_inputs -no_clocks]
set_input_delay [expr {$period * $io_fraction}] -clock clk $inputs

# DOUT changes 25 to 75 ns after CLK falls (P2's delay at ff_hot and ss_cold, and the comparator).
set_input_delay -max [expr {$period / 2 + 80}] -clock clk [get_ports dout]
set_input_delay -min [expr {$period / 2 + 25}] -clock clk [get_ports dout]
set_output_delay [expr {$period * $io_fraction}] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
