# PRE_CTS_TCL of the block: see dont_touch.tcl
set ::env(SDC_DONT_TOUCH) 0
source [file join [file dirname [info script]] dont_touch.tcl]
