current_design antsix_trim_reg

set clock_period 20.0
set io_fraction 0.2

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Configuration interface
set interface_inputs [get_ports {load data[*]}]
set_input_delay -clock clk -max [expr {$clock_period * $io_fraction}] $interface_inputs
set_input_delay -clock clk -min 0.0 $interface_inputs

# Asynchronous reset
# rst_n feeds only the reset synchroniser, which takes its release at any phase of clk, so it is
# not timed. Timed against clk, its removal check only made the flow put delay cells on it.
set_false_path -from [get_ports rst_n]
set_output_delay -clock clk -max [expr {$clock_period * $io_fraction}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derates
# They sit in the SDC so that the flow repairs with them too.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
