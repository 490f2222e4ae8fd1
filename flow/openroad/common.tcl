# evtrit block flow: settings shared by every stage. The flow's inputs are the environment
# variables below, all set by src/evtrit/block.py (python -m evtrit.block), which passes the tools
# no other EVTRIT_ variable of the caller's environment; nothing from the kit is copied here.
# Every setting of the flow itself (utilization, tap pitch, grid, placement, routing) is a
# constant in these scripts, so that no environment variable can change or damage what it draws.
#   EVTRIT_TECH_LEF  the kit's tech LEF (sky130_fd_sc_hd__nom.tlef, read at run time)
#   EVTRIT_LEF       our library LEF (lib/evtrit.lef)
#   EVTRIT_LIB       Liberty used by OpenROAD (the tt library)
#   EVTRIT_VERILOG   the block netlist (tests/cases/block.v)
#   EVTRIT_TOP       top module name
#   EVTRIT_SDC       constraints
#   EVTRIT_OUT       output directory (build/block/openroad)
#   EVTRIT_THREADS   OpenROAD threads (the job's cores)
#   EVTRIT_RCX_RULES the kit's OpenRCX rules (route.tcl), always given by python -m evtrit.block
#                    (it refuses a kit without them); left empty, the parasitics are estimated
#                    from global routing (reported as such)
proc need_env {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "EVTRIT_ERROR missing environment variable $name"
    exit 2
  }
  return $::env($name)
}
proc stage {name} {
  puts "EVTRIT_STAGE $name [clock milliseconds]"
  flush stdout
}

set TECH_LEF  [need_env EVTRIT_TECH_LEF]
set LIB_LEF   [need_env EVTRIT_LEF]
set LIBERTY   [need_env EVTRIT_LIB]
set VERILOG   [need_env EVTRIT_VERILOG]
set TOP       [need_env EVTRIT_TOP]
set SDC       [need_env EVTRIT_SDC]
set OUT       [need_env EVTRIT_OUT]
set RCX_RULES [expr {[info exists ::env(EVTRIT_RCX_RULES)] ? $::env(EVTRIT_RCX_RULES) : ""}]
# the job's cores (evtrit.block sets EVTRIT_THREADS from EVTRIT_JOBS)
set_thread_count [need_env EVTRIT_THREADS]

# target core utilization (cell area / core area)
set UTIL      0.45
# TAP_PITCH: largest distance between tap group starts in a row (um). The widest row cell
# (sti_subrail, 47 sites = 21.62 um) must fit between two groups (56 sites: 56 - 6 = 50 sites =
# 23.0 um, with 1 site of placement padding), and every point stays within 15 um of a tap
# (LU.2 / LU.3, checked by Magic's full DRC on the merged block).
set TAP_PITCH 26.0

# the row template (docs/template.md)
set SITE        evtrit_site
set SITE_W      0.46
set ROW_H       5.44
set VMID_Y      2.72        ;# VMID met2 track of the cells that use VMID, mid-height of the row
set VMID_STRAP_W 0.48       ;# the power grid's met3 VMID strap along the middle of every row
set TAP_GROUP   {tap_vdd tap_vss tap_vmid}
set FILLERS     {fill_4 fill_2 fill_1}
set GROUP_SITES 6           ;# tap_vdd + tap_vss + tap_vmid, 2 sites each
set PITCH_SITES [expr {int(floor($TAP_PITCH / $SITE_W + 1e-9))}]
# die margin around the core: whole sites in x, whole met1 tracks (and met3 tracks) in y
set MARGIN_X    [expr {10 * $SITE_W}]
set MARGIN_Y    $ROW_H

file mkdir $OUT
