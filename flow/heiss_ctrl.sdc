# ============================================================================
# heiss_ctrl.sdc    timing constraints of the controller
# ============================================================================

current_design heiss_ctrl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

# 13.3344 MHz master clock
set clk_period 74.994

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]
set io_time [expr {0.2 * $clk_period}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

set_input_delay  -max $io_time -clock clk $inputs
set_input_delay  -min 0        -clock clk $inputs
set_output_delay -max $io_time -clock clk $outputs
set_output_delay -min 0        -clock clk $outputs

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
