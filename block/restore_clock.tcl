# POST_GLOBAL_ROUTE_TCL of the block: global_route.tcl sources ORFS' write_ref_sdc.tcl, which re-creates the
# clock with its period alone, so from 5_1_grt.sdc on the flow's clock had a 50 % duty instead of the spec's
# high time (measured: 4_cts.sdc -waveform {0 0.8}, 5_1_grt.sdc none). Re-read the block's SDC (its values
# are block/spec.mk's) before the flow writes 5_1_grt.sdc. The SDC beside this file: the flow unsets
# SDC_FILE in this stage.
set sdc [file join [file dirname [file normalize [info script]]] constraint.sdc]
read_sdc $sdc
set_propagated_clock [all_clocks]
puts "sdc_block: clock restored from $sdc"
