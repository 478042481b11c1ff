#==============================================================================
# oprix_cmp16.sdc : clock and port budgets of the comparator
#==============================================================================

current_design oprix_cmp16

set period 4.0
create_clock -name clk -period $period [get_ports CLK]
set_input_delay  [expr {0.2 * $period}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
