# Constraints of aub_correct at 25 MS/s
current_design aub_correct

# The platform reads the synthesis clock period from the line "set clk_period".
set clk_period 40.0
create_clock -name clk -period $clk_period [get_ports clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# decisions
# A comparator and its output latch give the decision 0.5 to 3.5 ns after the CLK edge that
# starts it, so every raw bit gets -min 0.5 and -max 3.5 against that edge.
set fall_launched [get_ports {raw[0] raw[1] raw[4] raw[5] raw[8] raw[9] raw[12] raw[13] raw[14]}]
set rise_launched [get_ports {raw[2] raw[3] raw[6] raw[7] raw[10] raw[11]}]
set_input_delay -clock clk -clock_fall -max 3.5 $fall_launched
set_input_delay -clock clk -clock_fall -min 0.5 $fall_launched
set_input_delay -clock clk -max 3.5 $rise_launched
set_input_delay -clock clk -min 0.5 $rise_launched

# code and valid, read on the next rising edge
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# reset
# rst_n is asynchronous to CLK and is not synchronised in aub_correct, so it has no input
# delay and no removal check. We bound its tree to a quarter period to keep the release
# spread across the registers short.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
