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
# A decision arrives at most 3.5 ns after the CLK edge that starts it, and returns to zero
# 1.55 ns after the edge that captures it (ff_hot). The -max delays are taken against the
# starting edge and the -min delays against the capturing edge, so that the hold check
# sees the return to zero against the clock tree of the capturing flip-flops.
set fall_launched [get_ports {raw[0] raw[1] raw[4] raw[5] raw[8] raw[9] raw[12] raw[13] raw[14]}]
set rise_launched [get_ports {raw[2] raw[3] raw[6] raw[7] raw[10] raw[11]}]
set_input_delay -clock clk -clock_fall -max 3.5 $fall_launched
set_input_delay -clock clk -min 1.55 -add_delay $fall_launched
set_input_delay -clock clk -max 3.5 $rise_launched
set_input_delay -clock clk -clock_fall -min 1.55 -add_delay $rise_launched

# code and valid, read on the next rising edge
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# reset
# rst_n is asynchronous to CLK and is not synchronised in aub_correct, so it has no input
# delay and no removal check. We bound its tree to a quarter period to keep the release
# spread across the registers short.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
