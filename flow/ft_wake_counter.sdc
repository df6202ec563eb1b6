current_design ft_wake_counter

# CLOCK
# foyertimer runs as fast as 74 us a period over trim codes and corners, and foyertimer_32k as
# fast as about 18 us. The clock is constrained at 12.5 us, which keeps about a third of the
# shorter in hand.
set clk_period 12500
create_clock -name clk -period $clk_period [get_ports clk]

# The Schmitt trigger's output edge is at most 0.153 ns at its load.
set_input_transition 0.2 [get_ports clk]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set data_inputs [get_ports {rst_n en irq_clr interval[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.01 [all_outputs]                 ;# pF

# ALWAYS-ON DOMAIN
# rst_n, en and irq_clr are levels into two-stage synchronisers, and interval is held for two clk
# periods before the synchronised rise of en that captures it. No port has a hold relation with clk.
# The zero delays on clk only give each port a launch or capture reference. The 10 ns bounds
# replace their setup checks and keep the port wiring short.
set_input_delay 0 -clock clk $data_inputs
set_max_delay 10 -ignore_clock_latency -from $data_inputs
set_false_path -hold -from $data_inputs

# Every output is registered and sampled by the always-on domain with no common clock (count_gray
# until two reads agree).
set_output_delay 0 -clock clk [all_outputs]
set_max_delay 10 -ignore_clock_latency -to [all_outputs]
set_false_path -hold -to [all_outputs]
