current_design elb_controller

set clk_period 10.0
set io_delay 2.0                  ;# host registers on clk, and wiring to the channel's other blocks

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]    ;# jitter of the clock from outside, and margin

# OCV DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# INPUTS
# rst_n comes from a register on clk, so its release is timed for recovery and removal at the flops.
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]

# COMPARATOR
# cmp is asynchronous to clk. Near a crossing the comparator's latch takes as long as its overdrive demands,
# and its level shift moves with VDDA, VDDD and the corner, so cmp can change anywhere in the cycle. The first
# synchroniser stage may go metastable and the second resolves it, so that D pin has no setup or hold check.
# A bound of 1 ns past the pin keeps the wire short, because any delay ahead of that stage adds to the
# comparator lag that the reading takes off.
set_max_delay [expr {$io_delay + 1.0}] -ignore_clock_latency -from [get_ports cmp]
set_false_path -hold -from [get_ports cmp]

# TEST PINS
# test and tcode are quasi-static pins that the host changes only between frames. The controller reads
# them at the end of a frame, or passes them through while it is held in reset, so they need no relation
# to the clock. One period bounds the path, so that a change is seen within a clock.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports {test tcode[*]}]
set_false_path -hold -from [get_ports {test tcode[*]}]

# OUTPUTS
set_output_delay $io_delay -clock clk [all_outputs]
