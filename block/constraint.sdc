# ============================================================================
# constraint.sdc       clock of the SECDED block
# ============================================================================

current_design slidx_ntv_secded

# A library gate takes up to a microsecond at 0.40 V, four levels deep
set clk_period 10000
set io_share   0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay  [expr {$clk_period * $io_share}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_share}] -clock clk [all_outputs]
