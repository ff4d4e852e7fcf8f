current_design lawmix_cal

set clock_period 20.0
create_clock -name clk -period $clock_period [get_ports clk]

# cmp comes from the comparator's SR latch, set a little after the falling edge
set_input_delay 12.0 -clock clk [get_ports cmp]

# rst_n may be released at any time and passes the two-flop synchroniser
set_false_path -from [get_ports rst_n]

# The DAC and replica must settle before the falling edge strobes the comparator, so the
# outputs get only the first 4 ns of the cycle.
set_output_delay 16.0 -clock clk [get_ports {code[*] trim[*] chop step_on cal_done cal_error}]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {cmp rst_n}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
