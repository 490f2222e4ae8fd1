# Global and detailed routing on met1..met4 (li1 carries the cells' pins only; met5 is the grid).
# met2 is free over every cell that does not use VMID (only those carry the VMID met2 track);
# met3 loses the two tracks beside each row's VMID strap. TritonRoute (26Q2) leaves some
# met2 -> met3 -> met4 via jogs with their met3 under the min area (met3.6, 0.24 um2) without
# reporting them: evtrit.block grows those at the GDS merge, and both DRC decks check the result.
stage global_route
set_routing_layers -signal met1-met4
global_route -congestion_report_file $OUT/congestion.rpt -verbose
stage detailed_route
detailed_route -output_drc $OUT/droute_drc.rpt \
  -droute_end_iter 30 -verbose 1
stage parasitics
if {$RCX_RULES ne "" && [file exists $RCX_RULES]} {
  define_process_corner -ext_model_index 0 nom
  extract_parasitics -ext_model_file $RCX_RULES
  write_spef $OUT/$TOP.spef
  puts "EVTRIT_PARASITICS openrcx"
} else {
  set_wire_rc -signal -layer met2
  estimate_parasitics -global_routing -spef_file $OUT/$TOP.spef
  puts "EVTRIT_PARASITICS estimate"
}
