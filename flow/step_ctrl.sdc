# ==============================================================================
# step_ctrl.sdc  timing constraints of the test controller
# ==============================================================================

source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set period 100.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set tester_inputs [get_ports {start rst_n}]
set comparators   [get_ports {above below}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# ------------------------------------------------------------------------------
# Tester ports
# ------------------------------------------------------------------------------

# The tester takes 30% of the period outside each port, counted from the mean
# clock arrival at the registers. rst_n is released in step with clk, so it
# keeps its recovery and removal checks.
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max [expr {0.30 * $period}] $tester_inputs
set_input_delay  {*}$outside -min 0.0                     $tester_inputs
set_output_delay {*}$outside -max [expr {0.30 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0                     [all_outputs]

# ------------------------------------------------------------------------------
# Comparator inputs
# ------------------------------------------------------------------------------

# above sets the trip flag asynchronously and below enters a two-flop
# synchroniser, so neither has a phase to clk. Each keeps a bound of a tenth
# of the period to its first register, and no hold or removal check.
set_input_delay -clock clk 0.0 $comparators
set_max_delay [expr {0.10 * $period}] -ignore_clock_latency -from $comparators
set_false_path -hold -from $comparators
