# ==============================================================================
# constraint.sdc  Timing constraints of the sequencer
# ==============================================================================

source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set period_ns 100.0

create_clock -name clk -period $period_ns [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# On-chip variation
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set inputs  [get_ports {rst_n start range_sel}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# The inputs come from registers in the chip's digital section on the same
# clock, and the outputs drive level shifters into the analog core. Both
# budgets count from the registers' mean clock arrival once the tree exists.
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max 20.0 $inputs
set_input_delay  {*}$outside -min 0.0  $inputs
set_output_delay {*}$outside -max 20.0 $outputs
set_output_delay {*}$outside -min 0.0  $outputs
