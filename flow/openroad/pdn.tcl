# Power grid. VDD and VSS: the cells' met1 rails on the row edges (followpins), met4 stripes and
# met5 stripes, via stacks met1 -> met4 -> met5. VMID: met4 / met5 stripes like VDD and VSS, and a
# met3 strap along the middle of every row (over the VMID met2 track that the cells using VMID
# carry), joined to the met4 stripes by via3; vmid.tcl joins each such cell to its row's strap
# by via2 after placement. All VMID shapes are drawn here (pdngen connects only shapes it made).
stage pdn
add_global_connection -net VDD  -pin_pattern {^VDD$}  -power
add_global_connection -net VSS  -pin_pattern {^VSS$}  -ground
add_global_connection -net VMID -pin_pattern {^VMID$} -power
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS -secondary_power VMID
define_pdn_grid -name core -voltage_domains CORE -starts_with GROUND
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins -nets {VDD VSS}
# met4 stripes: VDD, VSS (pdngen) and VMID (drawn below) side by side, the group repeated every
# M4_PITCH. met4 at least 1.18 wide so that a via4 (0.8 cut, 0.19 enclosure) fits.
set M4_W      1.38
set M4_PITCH  14.72
set M4_OFF    3.68
set M4_SPACE  1.38
set M5_W      1.6
set M5_PITCH  16.32
set M5_OFF    2.72
set M5_SPACE  1.8
add_pdn_stripe -grid core -layer met4 -width $M4_W -pitch $M4_PITCH -offset $M4_OFF \
  -spacing $M4_SPACE -nets {VDD VSS}
add_pdn_stripe -grid core -layer met5 -width $M5_W -pitch $M5_PITCH -offset $M5_OFF \
  -spacing $M5_SPACE -nets {VDD VSS}
add_pdn_connect -grid core -layers {met1 met4}
add_pdn_connect -grid core -layers {met4 met5}
pdngen

# ---- VMID: met4 stripes (third of each group), met5 stripes (third of each group), via4 between
# them, and in every row a met3 strap at mid-height (over the VMID met2 track of the cells that
# use VMID), joined to each met4 stripe by via3. Only the cells that use VMID carry the met2
# track (docs/template.md): vmid.tcl drops a via2 from the strap onto each of them after
# placement. (pdngen removes stripes that reach no pin or rail it knows: these are drawn here.)
set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
set dbu [$block getDefUnits]
set vmid [$block findNet VMID]
set m3 [$tech findLayer met3]
set m4 [$tech findLayer met4]
set m5 [$tech findLayer met5]
set v3 [$tech findVia M3M4_PR]
set v4 [$tech findVia M4M5_PR]
set sw [odb::dbSWire_create $vmid ROUTED]
set core [$block getCoreArea]
set cx0 [$core xMin]; set cx1 [$core xMax]; set cy0 [$core yMin]; set cy1 [$core yMax]
proc um {x} { return [expr {round($x * [[ord::get_db_block] getDefUnits])}] }
set w4 [um $M4_W]
set stripes4 {}
for {set x [expr {$cx0 + [um $M4_OFF] + 2 * [um [expr {$M4_W + $M4_SPACE}]] - $w4 / 2}]} \
    {$x + $w4 <= $cx1} {set x [expr {$x + [um $M4_PITCH]}]} {
  odb::dbSBox_create $sw $m4 $x $cy0 [expr {$x + $w4}] $cy1 STRIPE
  lappend stripes4 [list $x [expr {$x + $w4}]]
}
set w5 [um $M5_W]
set stripes5 {}
for {set y [expr {$cy0 + [um $M5_OFF] + 2 * [um [expr {$M5_W + $M5_SPACE}]] - $w5 / 2}]} \
    {$y + $w5 <= $cy1} {set y [expr {$y + [um $M5_PITCH]}]} {
  odb::dbSBox_create $sw $m5 $cx0 $y $cx1 [expr {$y + $w5}] STRIPE
  lappend stripes5 [list $y [expr {$y + $w5}]]
}
if {[llength $stripes4] == 0 || [llength $stripes5] == 0} {
  puts "EVTRIT_ERROR VMID: no room for a met4 or met5 stripe in the core"; exit 2
}
foreach s4 $stripes4 {
  lassign $s4 x0 x1
  set xc [expr {($x0 + $x1) / 2}]
  foreach s5 $stripes5 {
    lassign $s5 y0 y1
    odb::dbSBox_create $sw $v4 $xc [expr {($y0 + $y1) / 2}] STRIPE
  }
}
# the row straps: VMID_STRAP_W wide, centred on the rows' VMID track, across the core
set nvia 0
foreach row [$block getRows] {
  set ymid [expr {[[$row getBBox] yMin] + [um $VMID_Y]}]
  set hw [expr {[um $VMID_STRAP_W] / 2}]
  odb::dbSBox_create $sw $m3 $cx0 [expr {$ymid - $hw}] $cx1 [expr {$ymid + $hw}] STRIPE
  foreach s4 $stripes4 {
    lassign $s4 x0 x1
    set xc [expr {($x0 + $x1) / 2}]
    # two cuts side by side (0.4 um pitch)
    foreach x [list [expr {$xc - [um 0.2]}] [expr {$xc + [um 0.2]}]] {
      odb::dbSBox_create $sw $v3 $x $ymid STRIPE
      incr nvia
    }
  }
}
puts "EVTRIT_VMID_STRAPS [llength [$block getRows]] row straps on met3, $nvia via3 cuts to [llength $stripes4] met4 stripes"

# ---- top-level supply pins on the met5 stripes ---------------------------------------------------
foreach name {VDD VSS VMID} {
  set net [$block findNet $name]
  $net setSpecial
  set bt [odb::dbBTerm_create $net $name]
  $bt setIoType INOUT
  $bt setSigType [$net getSigType]
  $bt setSpecial
  set done 0
  foreach w [$net getSWires] {
    foreach b [$w getWires] {
      if {$done || [$b isVia]} { continue }
      if {[[$b getTechLayer] getName] eq "met5"} {
        set bp [odb::dbBPin_create $bt]
        odb::dbBox_create $bp [$b getTechLayer] [$b xMin] [$b yMin] [$b xMax] [$b yMax]
        $bp setPlacementStatus FIRM
        set done 1
      }
    }
  }
  if {!$done} { puts "EVTRIT_ERROR no met5 stripe for the $name pin"; exit 2 }
}
