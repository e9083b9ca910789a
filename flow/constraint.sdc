# ============================================================================
# constraint.sdc  Timing constraints of the Gadroop logic
# ============================================================================

# The flow's synthesis takes its delay target from the clk_period line.
set clk_period  10.0
set input_max    3.0
set input_min    0.3
set output_max   3.0
set output_min   0.0

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# Every port faces a register of a neighbouring 100 MHz domain, which takes
# 30 % of the period on its side of the boundary.
set inputs [all_inputs -no_clocks]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_input_delay  -clock clk -max $input_max  $inputs
set_input_delay  -clock clk -min $input_min  $inputs
set_output_delay -clock clk -max $output_max [all_outputs]
set_output_delay -clock clk -min $output_min [all_outputs]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
