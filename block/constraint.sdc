# The block's constraints: every value from the block spec (block/spec.mk, named by SDC_SPEC in the
# environment; block/config.mk sets it). SDC_VARIANT (cd | static) picks the flow's period; sta.py sets
# SDC_PERIOD to search the min period, the high time fixed.
current_design $::env(DESIGN_NAME)
set sdc_spec [dict create]
set fh [open $::env(SDC_SPEC) r]
foreach line [split [read $fh] "\n"] {
  if {[regexp {^\s*(SPEC_\w+)\s*=\s*(.*?)\s*$} $line -> key value]} { dict set sdc_spec $key $value }
}
close $fh
set period [expr {[info exists ::env(SDC_PERIOD)] ? $::env(SDC_PERIOD)
                  : [dict get $sdc_spec SPEC_PERIOD_[string toupper $::env(SDC_VARIANT)]]}]
# a short high phase: the CD cells pre-discharge while clk is high and evaluate while it is low
create_clock -name clk -period $period -waveform [list 0 [dict get $sdc_spec SPEC_HIGH]] [get_ports clk]
set_input_delay [dict get $sdc_spec SPEC_INPUT_DELAY] -clock clk [all_inputs -no_clocks]
set_output_delay [dict get $sdc_spec SPEC_OUTPUT_DELAY] -clock clk [all_outputs]
set_input_transition [dict get $sdc_spec SPEC_INPUT_TRANSITION] [all_inputs]
set_load [dict get $sdc_spec SPEC_OUTPUT_LOAD] [all_outputs]
set_max_transition [dict get $sdc_spec SPEC_MAX_TRANSITION] [current_design]
set_timing_derate -early [dict get $sdc_spec SPEC_DERATE_EARLY]
set_timing_derate -late [dict get $sdc_spec SPEC_DERATE_LATE]
