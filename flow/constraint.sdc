# Sequencer at 32 MHz with a 5% derate

create_clock -name clk -period 31.25 [get_ports CLK]

# EN, D, DIFF and RST_N come from the radio's flops on the rising edge
set inputs [get_ports {RST_N EN D[*] DIFF}]
set_input_delay -clock clk -max 10.0 $inputs
set_input_delay -clock clk -min 0.5 $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# BIAS_EN, BAL_EN and B feed the level shifters
set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
