# PRE_FLOORPLAN_TCL of the block: our cells are placed where the Verilog puts them and stay. The
# delay line of the clock phases (cd_tbs_1, a buffer by its Liberty function) would otherwise be
# removed by remove_buffers (global placement) and the CD cells re-clocked straight from the tree.
set ours [split $::env(SDC_DONT_USE)]
set n 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[lsearch -exact $ours [[$inst getMaster] getName]] >= 0} {
    set_dont_touch [$inst getName]
    incr n
  }
}
puts "sdc_block: dont_touch on $n instances of our cells"
