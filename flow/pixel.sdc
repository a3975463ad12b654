# CLOCK
# 10 MHz from the pixel's clock buffer
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n hit shutter read din}]
# DAC switch gates, the next pixel's DIN and their wires
set_load 0.02 [all_outputs]
set_max_fanout 8 [current_design]

# ASYNCHRONOUS INPUTS
# rst_n (power-on reset) and hit (the discriminator) come from the analog channel with no
# relation to clk, each into a two-stage synchroniser: a fifth of the period bounds the wire.
set_input_delay -max 20 -clock clk [get_ports {rst_n hit}]
set_input_delay -min 0 -clock clk [get_ports {rst_n hit}]
# no hold relation: asynchronous, synchronised inside
set_false_path -hold -from [get_ports {rst_n hit}]

# COLUMN INPUTS
# The column's foot launches SHUTTER and READ at the falling edge, and they run the length of the
# column; DIN comes from the neighbour's DOUT latch, open while clk is low. Both are timed from
# the falling edge, which leaves half a period of hold against any skew between pixels.
set_input_delay -max 40 -clock clk -clock_fall [get_ports {shutter read}]
set_input_delay -max 20 -clock clk -clock_fall [get_ports din]
set_input_delay -min 0 -clock clk -clock_fall [get_ports {shutter read din}]

# OUTPUTS
# a fifth of the period
set_output_delay -max 20 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
