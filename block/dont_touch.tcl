# PRE_FLOORPLAN_TCL (SDC_DONT_TOUCH=1) and PRE_CTS_TCL (SDC_DONT_TOUCH=0) of the block. The delay
# line of the clock phases (cd_tbs_1, a buffer by its Liberty function) would be removed by
# remove_buffers in global placement and the CD cells re-clocked straight from the tree; CTS in
# turn must be free to reconnect the clock pins, so the mark comes off before it.
set ours [split $::env(SDC_DONT_USE)]
set on [expr {[info exists ::env(SDC_DONT_TOUCH)] ? $::env(SDC_DONT_TOUCH) : 1}]
set n 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[lsearch -exact $ours [[$inst getMaster] getName]] >= 0} {
    if {$on} { set_dont_touch [$inst getName] } else { unset_dont_touch [$inst getName] }
    incr n
  }
}
puts "sdc_block: dont_touch [expr {$on ? "on" : "off"}] for $n instances of our cells"
