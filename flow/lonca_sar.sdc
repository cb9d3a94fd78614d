# comparator outputs, from comparator_delay on the extracted core: latest arrival after the falling
# edge at ss_cold plus half a period, and earliest clearing after the rising edge at ff_hot
set comparator_arrival_max 5.75
set comparator_arrival_min 1.35

# lines to the analog blocks, at the slow corner: the arrays settle for 2.0 ns before amplification
# starts 0.6 ns after the falling edge (comparator_delay), and the kit buffer and driver take
# 0.45 ns to move a plate (cdac_glitch), so a line must arrive 3.125 + 0.6 - 2.0 - 0.45 = 1.275 ns
# after the rising edge
set analog_output_max 4.975
set analog_output_min 0

# comparator controls (trim, cal, comp_en) need only be settled before amplification starts, less
# the kit buffer's delay, so they arrive within half a period
set control_output_max 3.125
set control_output_min 0

# user-side outputs get half a period
set user_output_max 3.125
set user_output_min 0

set clk_period 6.25

# loads: a kit buffer's input and its wire
set output_load 0.010

create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs, each behind a kit buffer in the macro
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n comp_p comp_n}]

set_input_delay -clock clk -max $comparator_arrival_max [get_ports {comp_p comp_n}]
set_input_delay -clock clk -min $comparator_arrival_min [get_ports {comp_p comp_n}]

# rst_n is released with no relation to clk and the two-flop synchroniser takes the release, so only
# the synchronised reset is timed (recovery and removal at every other flop)
set_input_delay -clock clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# outputs
set analog_outputs [get_ports {sample hi[*] lo[*]}]
set control_outputs [get_ports {cal comp_en trim[*]}]
set user_outputs [get_ports {data[*] valid cal_done trim_code[*]}]

set_output_delay -clock clk -max $analog_output_max $analog_outputs
set_output_delay -clock clk -min $analog_output_min $analog_outputs
set_output_delay -clock clk -max $control_output_max $control_outputs
set_output_delay -clock clk -min $control_output_min $control_outputs
set_output_delay -clock clk -max $user_output_max $user_outputs
set_output_delay -clock clk -min $user_output_min $user_outputs

set_load $output_load [all_outputs]
