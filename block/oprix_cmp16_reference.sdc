#==============================================================================
# oprix_cmp16_reference.sdc : clock and port budgets of the synthesised comparator
#==============================================================================

current_design oprix_cmp16_reference

set period 4.0
create_clock -name clk -period $period [get_ports CLK]
set_input_delay  [expr {0.2 * $period}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
