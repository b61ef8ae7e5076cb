current_design sar_logic

set period 714.29
create_clock -name clk -period $period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]

# comp resolves after the falling edge within the 50 ns decision budget and holds until the next falling edge
set_input_delay -clock clk -max [expr {$period / 2 + 50}] [get_ports comp]
set_input_delay -clock clk -min [expr {$period / 2}] [get_ports comp]

# mode and rst_n come from host registers on the rising edge, with a fifth of the period for their path
set_input_delay -clock clk -max [expr {$period * 0.2}] [get_ports {mode rst_n}]
set_input_delay -clock clk -min 0 [get_ports {mode rst_n}]

# bits and dither must settle in the dac 300 ns before the next falling-edge decision, and the other outputs share that bound
set_output_delay -clock clk -max [expr {$period / 2 + 300}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# one sc_hd buffer input (1.8 fF) and about 50 um of wire at each output
set_load 0.01 [all_outputs]
