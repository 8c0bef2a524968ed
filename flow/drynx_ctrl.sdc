# drynx_ctrl constraints for the stock flow

# clocks
# clk75 and ref_clk leave the refbuf from one squared reference, so their crossing is
# timed as a synchronous one. div_clk comes from the ring's divider and has no phase
# relation to either.
create_clock -name clk75 -period 13.332 [get_ports clk75]
create_clock -name ref_clk -period 6.666 [get_ports ref_clk]
create_clock -name div_clk -period 6.666 [get_ports div_clk]

# The refbuf takes clk75 from a toggle flip-flop and ref_clk from two inverters on the
# same node. We hold 0.3 ns between them for that skew, which no bench measures yet.
set_clock_uncertainty -from [get_clocks ref_clk] -to [get_clocks clk75] 0.3
set_clock_uncertainty -from [get_clocks clk75] -to [get_clocks ref_clk] 0.3

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# sampler levels
# The levels change at samp_clk, at least 50 ps after the ref_clk edge that captures the
# previous ones, and settle at least 2 ns before the next edge.
set sampled [get_ports {early_level polarity}]
set_input_delay -clock ref_clk -min 0.05 $sampled
set_input_delay -clock ref_clk -max [expr {6.666 - 2.0}] $sampled

# register port and controls, on clk75
set_input_delay -clock clk75 -min 0.0 [get_ports {addr[*] wdata[*] we}]
set_input_delay -clock clk75 -max 4.0 [get_ports {addr[*] wdata[*] we}]
set_output_delay -clock clk75 -min 0.0 [all_outputs]
set_output_delay -clock clk75 -max 4.0 [all_outputs]

# The reset is asserted asynchronously and released through a two-stage synchroniser in
# each domain, so its only bound is a delay to those stages.
set_max_delay 6.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# div_clk crossings
# The Gray count, the clk75 toggle and the watchdog's flags cross through two stages.
# Each bit is held to one div_clk period, so that the Gray count moves by one code at a
# time, and the watchdog's gates on the outputs are held to the same bound.
set_max_delay 6.0 -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks {clk75 ref_clk}]
set_max_delay 6.0 -ignore_clock_latency -from [get_clocks {clk75 ref_clk}] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks {clk75 ref_clk}]
set_false_path -hold -from [get_clocks {clk75 ref_clk}] -to [get_clocks div_clk]
