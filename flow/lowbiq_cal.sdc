current_design lowbiq_cal

set period 12.5
create_clock -name clk -period $period [get_ports clk]

# PORTS
# cmp is taken as late as the latest comparator that the logic bench passes, 4 ns after the rising edge
set_input_delay 4.0 -clock clk [get_ports cmp]
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports {rst_n cal_en trim[*]}]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
