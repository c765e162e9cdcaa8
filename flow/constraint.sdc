current_design test_sar

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]

# 5 % derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_max_fanout 8 [current_design]

# tester ports
set tester_inputs [get_ports {rst_n mode[*] start calibrate}]
set tester_outputs [get_ports {result[*] busy done cal_ones[*] clipped}]
set_input_delay -clock clk -max 2.0 $tester_inputs
set_input_delay -clock clk -min 0.0 $tester_inputs
set_output_delay -clock clk -max 2.0 $tester_outputs
set_output_delay -clock clk -min 0.0 $tester_outputs
set_load 0.010 $tester_outputs

# retimer inputs
# trial and convert change on the edge on which the retimer's master latch closes, three
# inverters after the retimer's clk pin, which sits on this block's clk net. The retimer
# needs a hold of -0.054 ns at fast, its longest, and a setup of 0.915 ns at slow_cold, its
# longest (signoff sim signoff/mazethresh.toml retimer_hold at each corner, schematic).
# Both get at least 0.1 ns for the clock wire between the two pins, rounded up to 0.05 ns.
set retimer_inputs [get_ports {trial[*] convert}]
set_output_delay -clock clk -max 1.05 $retimer_inputs
set_output_delay -clock clk -min -0.05 $retimer_inputs
set_load 0.005 $retimer_inputs

# comparator and test mux
# decision is read four edges after clk_cmp rises, and the comparator may take 30 ns.
# clk_cmp must reach it within 5 ns of its edge, so decision is due 5 ns after the third
# edge and is checked into the fourth as a single-cycle path. A decision changes only
# during an evaluation, but its hold is checked against every edge.
set_output_delay -clock clk -max 5.0 [get_ports clk_cmp]
set_output_delay -clock clk -min 0.0 [get_ports clk_cmp]
set_load 0.015 [get_ports clk_cmp]
set_input_delay -clock clk -max 5.0 [get_ports decision]
set_input_delay -clock clk -min 0.0 [get_ports decision]

# observe changes only between searches, and the tester then waits for the pad, so a
# single-cycle budget is ample
set_output_delay -clock clk -max 5.0 [get_ports observe]
set_output_delay -clock clk -min 0.0 [get_ports observe]
set_load 0.005 [get_ports observe]
