# PRE_CTS_TCL of the block: see dont_touch.tcl. CTS reconnects the clock pins of its sinks (our CD
# cells and the delay line's cd_tbs_1 among them) and refuses a dont_touch instance (ODB-0370), so the
# mark comes off for clock_tree_synthesis alone and goes back on before cts.tcl's repair_timing: left
# off, repair_timing's buffer removal took out 10 of the 12 cd_tbs_1 of the phase line (the phases
# collapsed onto clk and every CD window check failed).
rename clock_tree_synthesis sdc_clock_tree_synthesis
proc clock_tree_synthesis {args} {
  set ::env(SDC_DONT_TOUCH) 0
  source [file join $::env(SDC_REPO) block dont_touch.tcl]
  set r [uplevel 1 [list sdc_clock_tree_synthesis {*}$args]]
  set ::env(SDC_DONT_TOUCH) 1
  source [file join $::env(SDC_REPO) block dont_touch.tcl]
  return $r
}
