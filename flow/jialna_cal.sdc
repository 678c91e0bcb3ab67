# ------------------------------------------------------------------
# jialna_cal.sdc  Timing constraints of the calibration logic
# ------------------------------------------------------------------
current_design jialna_cal

# port budgets from the mean clock arrival
source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------
set inputs       [get_ports {rst_n en cmp}]
set rise_outputs [get_ports {code[*] rep_en track test strobe done}]
set fall_outputs [get_ports sample]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat [get_ports clk] $inputs]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------
# Port delays
# ------------------------------------------------------------------
# Before the tree this is the ideal clock, after it the register
# nearest the mean arrival.
set outside [at_mean_arrival clk]

# Each output steps the analog sequence, whose phases are half a cycle
# apart, so it must settle within 10 ns of the edge that launched it.
# sample is launched by the falling edge.
set_output_delay {*}$outside -max 40.0 $rise_outputs
set_output_delay {*}$outside -min  0.0 $rise_outputs
set_output_delay {*}$outside -clock_fall -max 40.0 $fall_outputs
set_output_delay {*}$outside -clock_fall -min  0.0 $fall_outputs

# The comparator is strobed by one rising edge and read at the next,
# and its latch resolves within 20 ns. rst_n is released on clk by the
# chip's reset synchroniser. Neither changes within 1 ns of the edge.
set_input_delay {*}$outside -max 20.0 [get_ports {cmp rst_n}]
set_input_delay {*}$outside -min  1.0 [get_ports {cmp rst_n}]

# en comes from the analog side at any time into a two-stage
# synchroniser, so its wire is bounded and has no hold check. The zero
# input delay only gives the port its clock.
set_input_delay {*}$outside 0.0 [get_ports en]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]
