# One clock; SDC_PERIOD (ns) from the environment (steadydelaycells.block sets it per variant).
current_design $::env(DESIGN_NAME)
set period [expr {[info exists ::env(SDC_PERIOD)] ? $::env(SDC_PERIOD) : 4.0}]
create_clock -name clk -period $period [get_ports clk]
# I/O budget of a fifth of the period each side (ORFS designs' habit): an input delay of 0 is shorter
# than the clock tree's insertion delay, so every input register showed a hold violation and CTS ran
# out of hold buffers (RSZ-0060)
set io_delay [expr {0.2 * $period}]
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.005 [all_outputs]
