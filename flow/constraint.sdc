# gigtune_pcl at 32 MHz
current_design gigtune_pcl

set clk_period 31.25

create_clock -name clk32 -period $clk_period [get_ports clk32]
set_clock_uncertainty -setup 0.2 [get_clocks clk32]
set_clock_uncertainty -hold 0.05 [get_clocks clk32]
set_clock_transition 0.15 [get_clocks clk32]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The comparator decides on the falling edge and its output settles 1.3 to 2.6 ns later over the
# corners (cmp_decide), so CMP is budgeted at 5 ns after that edge. It holds until the next one.
set_input_delay -clock clk32 -clock_fall -max 5.0 [get_ports cmp]
set_input_delay -clock clk32 -clock_fall -min 0.0 [get_ports cmp]

# EN drives the level shifters and bias switches, which need 12.2 ns (3 ns flip and 4.6 time
# constants of 2 ns) before the falling edge that reads the new unit.
set_output_delay -clock clk32 -clock_fall -max 12.2 [get_ports {en[*]}]
set_output_delay -clock clk32 -clock_fall -min 0 [get_ports {en[*]}]

# PD is asynchronous. Its release only reaches the synchroniser and registers that the
# synchroniser still holds, so it keeps a bound of one period and no hold check.
set_max_delay -ignore_clock_latency $clk_period -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
