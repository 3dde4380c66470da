current_design alodac_decoder

# CLOCK
# 2 MS/s converter clock
create_clock -name clk -period 500 [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# D[7:0] and RST_N come from the platform's registers on the same CLK, which launch them through
# top-level wiring. We allow that side 100 ns of the period, and take no minimum delay so that
# a change right at the edge is held.
set data_inputs [get_ports {D[*] RST_N}]
set_input_delay -max 100 -clock clk $data_inputs
set_input_delay -min 0 -clock clk $data_inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $data_inputs

# OUTPUTS
# T and B drive the level shifters of the switch drivers. The settling budget leaves logic, shifter
# and driver 10 ns after the clock edge, and the shifter and driver take about half of it, so
# the register's outputs must be valid 5 ns after the edge. The drivers have no hold requirement.
set driver_inputs [get_ports {T[*] B[*]}]
set_output_delay -max 495 -clock clk $driver_inputs
set_output_delay -min 0 -clock clk $driver_inputs
# about 15 fF of driver input gates and the rest for the track across to the driver row
set_load 0.05 $driver_inputs
