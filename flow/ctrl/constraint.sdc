# Kahlift ctrl constraints

current_design ctrl

# Clock
create_clock -name clk -period 100.0 [get_ports clk]

# Bench edges
set_input_transition 1.0 [all_inputs]

# Comparator through level_down
# ABOVE is asynchronous to CLK, so it is budgeted as the level_down output
# changing up to 5 ns after a rising edge, half a period ahead of its sample.
set_input_delay -clock clk -max 5.0 [get_ports above]
set_input_delay -clock clk -min 0.0 [get_ports above]

# Tester pins
set_input_delay -clock clk -max 10.0 [get_ports {reset_n test[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {reset_n test[*]}]

# Outputs into level_up, within the shifters' 5 ns budget
set_output_delay -clock clk -max 5.0 [get_ports {gclk en_a en_b mux_en}]
set_output_delay -clock clk -min 0.0 [get_ports {gclk en_a en_b mux_en}]

# CMP into the chip's output cell
# The pin carries the route to the output cell and that cell's input, and the
# tester's load sits behind the output cell. The tester reads CMP as a settled
# level, so it is only held to settle before the next sample, one period after
# it leaves the flip-flop.
set_load 1.0 [get_ports cmp]
set_output_delay -clock clk -clock_fall -max 0.0 [get_ports cmp]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports cmp]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
