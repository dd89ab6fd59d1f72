#======================================================================
# constraint.sdc    moudet_ctrl timing constraints
#======================================================================

current_design moudet_ctrl

# The platform reads the synthesis target for ABC from a line starting
# 'set clk_period', so the period keeps that name.
set clk_period 50.0

#----------------------------------------------------------------------
# Clock
#----------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

#----------------------------------------------------------------------
# Derate
#----------------------------------------------------------------------
# The platform has no derate file, so the 5% on cells and nets is set here.

set_timing_derate -early 0.95
set_timing_derate -late  1.05

#----------------------------------------------------------------------
# Ports
#----------------------------------------------------------------------

set async_inputs [get_ports {rst_n en test_sel[0] test_sel[1] lock}]
set outputs      [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

# The enable, test select and lock are asynchronous and enter two-flop
# synchronisers, and rst_n only clears the reset synchroniser. Their
# arrival is bounded to a fifth of the period and has no hold or removal
# check.
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay [expr {0.2 * $clk_period}] -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Every output comes straight from a register, and a fifth of the
# period is left to the reader outside.
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk $outputs
set_output_delay -min 0.0                    -clock clk $outputs
