# Kimro counter constraints

current_design kimro_counter

# Window clock, 2 MHz
create_clock -name clk -period 500 [get_ports clk]

# Reset pulse from the one-shot as its own clock
# PULSE is high for 15 to 30 ns and repeats at most at about 350 kHz, so a
# 2000 ns period with the narrowest high phase is never faster than the
# real signal.
create_clock -name pulse -period 2000 -waveform {0 15} [get_ports pulse]

# Declare pulse asynchronous to clk
# The toggle reaches the clk domain only through the three-flop synchroniser
# (toggle_sync), and rst_n releases the toggle while PULSE is held low.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks pulse]

# Time on the built tree once it exists
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Inputs from outside the block
# win comes from the chip's logic on the same 2 MHz clk, so it gets a fifth
# of the period for the path outside the block. rst_n is asynchronous and
# reset_sync releases it, so the same budget only bounds its wiring. The
# minimum of 0 assumes nothing about either driver.
set control_inputs [get_ports {rst_n win[*]}]
set_input_delay -clock clk -max 100 $control_inputs
set_input_delay -clock clk -min 0 $control_inputs

# Outputs read by the same outside logic on clk
set_output_delay -clock clk -max 100 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Derate every cell and net delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
