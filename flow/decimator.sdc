# Decimator constraints

# Serial clock of the fast range, 20.48 MHz
create_clock -name serial_clock -period 48.828 [get_ports serial_clock]

# Leave a fifth of the period outside the block
set outside [expr {0.2 * 48.828}]
set_input_delay $outside -clock serial_clock [get_ports {reset_n modulator_bit}]
set_output_delay $outside -clock serial_clock [get_ports {clk reset value}]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
