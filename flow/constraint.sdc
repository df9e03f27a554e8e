# desfuse sequencer constraints

# Clock
create_clock -name CLK -period 50.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port groups
set host_inputs [get_ports {TMAG[*]}]
set analog_inputs [get_ports {BIAS_OK COLP[*] COLN[*]}]
set clear_inputs [get_ports {RST_N EN}]
set analog_outputs [get_ports {PWR_ON ROW_ON[*] TP TN TMAG_A[*]}]
set host_outputs [get_ports {ROW_DATA[*] ROW_MASK[*] ROW_ADDR[*] ROW_VALID KEY[*] KEY_MASK[*] KEY_VALID KEY_ERR}]

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [concat $host_inputs $analog_inputs $clear_inputs]
set_load 0.010 [concat $analog_outputs $host_outputs]

# Columns and BIAS_OK from the array
# A read decides up to 10 ns before the edge that samples it. The columns follow ROW_ON, TP and TN,
# so they never move within 1 ns of an edge.
set_input_delay -clock CLK -max 40.0 $analog_inputs
set_input_delay -clock CLK -min 1.0 $analog_inputs

# Row and tilt controls to the array
# Each read gets the 40 ns after its controls have settled.
set_output_delay -clock CLK -max 40.0 $analog_outputs
set_output_delay -clock CLK -min 0.0 $analog_outputs

# Host side
set_input_delay -clock CLK -max 25.0 $host_inputs
set_input_delay -clock CLK -min 1.0 $host_inputs
set_output_delay -clock CLK -max 25.0 $host_outputs
set_output_delay -clock CLK -min 0.0 $host_outputs

# Asynchronous clear
# RST_N and EN clear every register without CLK. Their release is safe at any phase, because every
# register then holds its cleared value until en_sync has passed EN through two edges, so the release
# keeps a bound but no hold check.
set_max_delay 25.0 -ignore_clock_latency -from $clear_inputs
set_false_path -hold -from $clear_inputs
