current_design voudac_seq

set period 15.625
set io_fraction 0.2

create_clock -name clk -period $period [get_ports clk]

# PORTS
# The neighbours are analog switches and the comparator latch in the same block.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set io_delay [expr {$period * $io_fraction}]

set_input_delay $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.005 [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
