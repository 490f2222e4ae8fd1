# Global and detailed routing on met1..met4 (li1 carries the cells' pins only; met5 is the grid).
# met2 is free over every cell that does not use VMID (only those carry the VMID met2 track);
# met3 loses the two tracks beside each row's VMID strap. TritonRoute (26Q2) leaves some
# met2 -> met3 -> met4 via jogs with their met3 under the min area (met3.6, 0.24 um2) without
# reporting them: evtrit.block grows those at the GDS merge, and both DRC decks check the result.
stage global_route
set_routing_layers -signal [env_or EVTRIT_MIN_LAYER met1]-[env_or EVTRIT_MAX_LAYER met4]
global_route -congestion_report_file $OUT/congestion.rpt -verbose
stage detailed_route
detailed_route -output_drc $OUT/droute_drc.rpt \
  -droute_end_iter [env_or EVTRIT_DR_ITERS 30] -verbose [env_or EVTRIT_DR_VERBOSE 1]
stage parasitics
set rcx [env_or EVTRIT_RCX_RULES ""]
if {$rcx ne "" && [file exists $rcx]} {
  define_process_corner -ext_model_index 0 nom
  extract_parasitics -ext_model_file $rcx
  write_spef $OUT/$TOP.spef
  puts "EVTRIT_PARASITICS openrcx"
} else {
  set_wire_rc -signal -layer met2
  estimate_parasitics -global_routing -spef_file $OUT/$TOP.spef
  puts "EVTRIT_PARASITICS estimate"
}
