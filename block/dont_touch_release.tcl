# POST_CTS_TCL of the block: see dont_touch.tcl and dont_touch_off.tcl. After CTS and its repair_timing
# nothing in the flow removes buffers (SKIP_INCREMENTAL_REPAIR), and the later global connections must
# reach our cells' power pins.
set ::env(SDC_DONT_TOUCH) 0
source [file join $::env(SDC_REPO) block dont_touch.tcl]
