# Frolt sequencer constraints

source /opt/signoff/sdc.tcl

# Bench clock, 20 ticks a conversion at 20 MS/s
create_clock -name clk -period 2.5 [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# Library derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
# Each output drives the input of a switch driver in the stage, about 20 fF with its wire
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Port budgets from the registers' mean clock arrival
set outside [at_mean_arrival clk]

# Phase outputs
# Every output settles within half a tick of the edge that launches it, so a
# phase edge is complete before the falling edge that starts a strobe, and a
# strobe edge before the next rising edge
set phases [get_ports {phi1 phi1e phi2 phi2e reset_out ramp_en valid}]
set_output_delay {*}$outside -max 1.25 $phases
set_output_delay {*}$outside -min 0 $phases

# Strobes from the falling edge
set strobes [get_ports {latch1 latch2}]
set_output_delay {*}$outside -clock_fall -max 1.25 $strobes
set_output_delay {*}$outside -clock_fall -min 0 $strobes

# Asynchronous inputs
# RST_N and PD clear every register at once, and their release passes the
# two-flop synchroniser, so they are bounded to one tick with no removal check.
# PD_BIAS follows PD through logic alone.
set asynchronous [get_ports {rst_n pd}]
set_input_delay {*}$outside 0 $asynchronous
set_output_delay {*}$outside 0 [get_ports pd_bias]
set_max_delay -ignore_clock_latency 2.5 -from $asynchronous
set_false_path -hold -from $asynchronous
