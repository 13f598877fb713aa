# March C- controller constraints

current_design march_c

# Clock at 100 MHz
create_clock -name clk -period 10.0 [get_ports clk]

# Derate every delay by 5 % early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs and load the outputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {rst_n start q[*]}]
set_load 0.010 [all_outputs]

# Macro inputs, sampled on the rising edge with 1.0 ns setup and 0.5 ns hold
# The macro's CLK is taken at this block's clk port, ahead of the clock tree. RET is a level, and
# is given the same window, since it is launched by the same falling-edge registers.
set_output_delay -clock clk -max 1.0 [get_ports {ce we a[*] d[*] ret}]
set_output_delay -clock clk -min -0.5 [get_ports {ce we a[*] d[*] ret}]

# Macro output, valid 5.0 ns after the rising edge
# The earliest change is taken at the edge itself, though a read takes longer.
set_input_delay -clock clk -max 5.0 [get_ports {q[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {q[*]}]

# System side, half the period each way
set_input_delay -clock clk -max 5.0 [get_ports {rst_n start}]
set_input_delay -clock clk -min 0.0 [get_ports {rst_n start}]
set_output_delay -clock clk -max 5.0 [get_ports {done fail fail_addr[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {done fail fail_addr[*]}]
