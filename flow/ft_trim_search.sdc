current_design ft_trim_search

# CLOCK
# The reference runs from 1 to 32 MHz, so the block is constrained at the fastest.
set clk_period 31.25
create_clock -name ref_clk -period $clk_period [get_ports ref_clk]

# The reference reaches the block through the SoC's clock buffers.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports ref_clk]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set async_inputs [get_ports {rst_n start track osc_clk}]
set static_inputs [get_ports {target[*] settle[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $async_inputs $static_inputs]
set_load 0.01 [all_outputs]                 ;# pF

# ASYNCHRONOUS INPUTS
# rst_n clears the reset synchroniser at once and is released through its two flops. start, track
# and osc_clk (the oscillator's own clock) go straight into two-flop synchronisers. None has a
# hold relation with ref_clk. The zero delays on ref_clk only give each port a reference, and the
# 10 ns bounds replace the setup and recovery checks and keep the wiring to the first flop short.
set_input_delay 0 -clock ref_clk $async_inputs
set_max_delay 10 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# STATIC TARGET AND SETTLE
# target and settle are set before start and held while a search runs. The synchronised start rise
# is seen three ref_clk cycles later, and neither is compared with a count until a code has been
# launched after that. Their paths through the comparisons have no hold relation, and one ref_clk
# period bounds them as if the ports were registers.
set_input_delay 0 -clock ref_clk $static_inputs
set_max_delay $clk_period -ignore_clock_latency -from $static_inputs
set_false_path -hold -from $static_inputs

# OUTPUTS
# Every output is registered. trim drives the oscillator's trim inputs, which have no clock, and
# trim and error are held from the rise of done until the next start, so the tester or the SoC
# reads them once it has seen done. No output has a hold relation with ref_clk.
set_output_delay 0 -clock ref_clk [all_outputs]
set_max_delay 10 -ignore_clock_latency -to [all_outputs]
set_false_path -hold -to [all_outputs]
