current_design sequencer

# CLOCK
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]

# The duty cycle may be 45 to 55 %, so a half-cycle path can lose 50 ns
set_clock_uncertainty -setup 50.0 [get_clocks clk]

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Comparator A latches at the clock fall and B at the rise, and each decision settles within 100 ns
set_input_delay -clock clk -clock_fall -max 100.0 [get_ports dec_a]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports dec_a]
set_input_delay -clock clk -max 100.0 [get_ports dec_b]
set_input_delay -clock clk -min 0.0 [get_ports dec_b]

# rst_n comes from a register of the host on the same clock
set_input_delay -clock clk -max 200.0 [get_ports rst_n]
set_input_delay -clock clk -min 5.0 [get_ports rst_n]

set_output_delay -clock clk -max 200.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# en is asynchronous to clk. Its rise is taken by the two-flop synchroniser, and its fall clears the
# synchroniser and reaches pd and valid without a clock, so its paths keep a bound of 100 ns beyond the
# output delay and no hold check.
set_input_delay -clock clk 0.0 [get_ports en]
set_max_delay 300.0 -from [get_ports en] -ignore_clock_latency
set_false_path -hold -from [get_ports en]
