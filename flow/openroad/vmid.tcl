# VMID to the cells that use it: a via2 from the row's met3 strap (pdn.tcl) onto the VMID met2
# track of every placed cell that carries one (LEF pin VMID on met2: the cells with a device
# terminal on VMID, and tap_vmid, which ties the VMID well). One via2 per 5 um of track, at least
# one per cell. Cells without VMID carry no met2 at all: met2 stays free for vertical routing.
stage vmid
set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
set dbu [$block getDefUnits]
set v2 [$tech findVia M2M3_PR]
set vmid [$block findNet VMID]
set sw [odb::dbSWire_create $vmid ROUTED]
set ncells 0
set nvia 0
foreach inst [$block getInsts] {
  set it [$inst findITerm VMID]
  if {$it eq "NULL" || $it eq ""} { continue }
  set mt [$it getMTerm]
  set onm2 0
  foreach mp [$mt getMPins] {
    foreach g [$mp getGeometry] {
      if {[[$g getTechLayer] getName] eq "met2"} { set onm2 1 }
    }
  }
  if {!$onm2} { continue }
  incr ncells
  set bb [$it getBBox]
  set x0 [$bb xMin]; set x1 [$bb xMax]
  set yc [expr {([$bb yMin] + [$bb yMax]) / 2}]
  set w [expr {$x1 - $x0}]
  set n [expr {max(1, int($w / (5.0 * $dbu)))}]
  for {set k 0} {$k < $n} {incr k} {
    set x [expr {$x0 + ($w * (2 * $k + 1)) / (2 * $n)}]
    set x [expr {($x / 5) * 5}]
    odb::dbSBox_create $sw $v2 $x $yc STRIPE
    incr nvia
  }
}
puts "EVTRIT_VMID_CELLS $ncells cells with a VMID track, $nvia via2 cuts to the row straps"
