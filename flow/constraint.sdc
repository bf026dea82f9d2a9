# saat_ctrl: one 32.768 kHz clock, registers on both edges
current_design saat_ctrl

set period 30517.578
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]

# The clock's duty may be anywhere from 45 to 55 %, so a half-period can be 5 % of the period
# short. The setup uncertainty takes that off every path, whichever edge launches it.
set_clock_uncertainty -setup [expr {0.05 * $period}] [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set data_inputs [get_ports {bs trim[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# bs settles within the comparator's evaluation, two half-periods before it is read
set_input_delay -clock clk -max 1000 $data_inputs
set_input_delay -clock clk -min 0 $data_inputs
set_output_delay -clock clk -max 1000 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# rst_n is asynchronous and only reaches the synchroniser, which has no hold to keep
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 1000 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
