# ==============================================================================
# bgr_testctl.sdc  decode-delay budget of the test-control logic
# ==============================================================================

current_design bgr_testctl

# ------------------------------------------------------------------------------
# Virtual clock
# ------------------------------------------------------------------------------
# The block has no clock. A virtual one of 20 ns with 40 % of it taken at each
# side leaves the decode 4 ns, so a positive slack has to be earned.
set clk_period 20.0
set io_share   0.4

create_clock -name vclk -period $clk_period

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set_input_delay  [expr {$clk_period * $io_share}] -clock vclk [all_inputs]
set_output_delay [expr {$clk_period * $io_share}] -clock vclk [all_outputs]

# Each output drives a level shifter into the 3.3 V switches and its wire.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load         0.02                          [all_outputs]
