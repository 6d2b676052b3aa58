# ----------------------------------------------------------------------------
# kea_march.sdc   timing constraints of the March C- controller
# ----------------------------------------------------------------------------
current_design kea_march

# ============================================================================
# Clock
# ============================================================================
set period 1000.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

# ============================================================================
# Ports
# ============================================================================
# The tester changes START and TM from 10 to 100 ns after a rising CLK edge.
set_input_delay -max 100.0 -clock clk [get_ports {START TM}]
set_input_delay -min 10.0  -clock clk [get_ports {START TM}]

# Q is valid within the specification's 500 ns access time after the rising
# edge. Its earliest change is taken as 2 ns: the array's clock buffer on VDDA
# and the decode replica each delay a read by over 1 ns at the fastest corner.
set_input_delay -max 500.0 -clock clk [get_ports {Q[*]}]
set_input_delay -min 2.0   -clock clk [get_ports {Q[*]}]

# A, D and WE are captured by the array's input registers at the rising edge,
# a few ns behind the CLK pin, and the tester strobes the results there too.
set_output_delay -max 100.0 -clock clk [all_outputs]
set_output_delay -min 0.0   -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# ============================================================================
# Derate
# ============================================================================
set_timing_derate -early 0.95
set_timing_derate -late  1.05
