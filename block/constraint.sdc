# One clock; SDC_PERIOD (ns) from the environment (steadydelaycells.block sets it per variant).
current_design $::env(DESIGN_NAME)
set period [expr {[info exists ::env(SDC_PERIOD)] ? $::env(SDC_PERIOD) : 4.0}]
create_clock -name clk -period $period [get_ports clk]
set_input_delay 0 -clock clk [all_inputs -no_clocks]
set_output_delay 0 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
