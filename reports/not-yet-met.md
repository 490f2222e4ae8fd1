# Not yet met

The one list of figures not yet met (developers' guide, "Honest figures"): each row a target
and its source, the value measured, the corner and the bench. A row leaves the list only when a
measured run meets it; no release is tagged while the list holds a row. Rows whose measured
value a test reads back (marked *tested*) cannot go stale: the test fails when the list and the
measurement disagree.

| figure | target (source) | measured | corner | bench |
|---|---|---|---|---|
| inputs with two track crossings | every input pin holds at least two track intersections (x 0.23 + 0.46 i, y 0.17 + 0.34 k) in its li1 (issue 10) | one crossing: `buf_x8.A` `inv_x4.A` `iso_clamplo.A` `iso_clamplo.EN` `ls_dcvs.B` `nand2_x1.A` `nor2_x1.A` `nor2_x1.B` `tgate.ENB` (every other input has two or more) | layout | tests/test_routability.py (*tested*) |
| outputs on li1 | output pins on li1 alone, as the kit's cells manage (issue 10) | on li1 alone: inv_x1, inv_x4, nand2_x1, nor2_x1, nti, pti, ls_lo2full, ls_hi2full, tiehi, tielo; with on-grid met1 in the pin: `buf_x4.Y` `buf_x8.Y` `dff_x1.Q` `inv_x16.Y` `inv_x8.Y` `iso_clamplo.Y` `ls_dcvs.Y` `sti.Y` `sti_subrail.Y` `tclamp0.Y` `tgate.Y` `tiemid.Y` (multi-finger drains joined over the channel, or no li1 way across it) | layout | tests/test_routability.py (*tested*) |
| in-cell met1 on the track grid | every in-cell met1 wire centred on a track (issue 10) | the dense ternary cells route only on looser grids: `sti` (vertical met1 jumpers on S/D columns), `sti_subrail` (half-track grid); every other cell on the track grid | layout | tests/test_routability.py (*tested*) |
| sti_subrail mid-band crossing | 69.7 ps at 15 fF (the paper, PEX tt) | 129.15 ps | tt_025C_1v80 | evtrit sim sti_subrail (reports/sim/sti_subrail.sim.md) |
| sti_subrail 5-stage ring | 81.2 MHz (the paper, PEX tt) | 36.95 MHz | tt_025C_1v80 | evtrit macro, ro_sti_subrail_5 (reports/sheet.md) |
| ls_dcvs rising output in the compare bench | settles within the bench's 8 ns window (spec: every binary cell set beside the kit's) | not settled (shown as `-` in reports/compare.md) | tt_025C_1v80 | evtrit compare |
| Release 2: triple-well sub-rail STI | the cell, DRC/LVS/PEX clean (spec, Release 2) | not built | - | - |
| Release 2: 75 PVT corners behind a make target | {tt,ff,ss,fs,sf} x {-40,-20,27,85,125} C x {1.62,1.80,1.98} V (spec, Release 2) | no make target | - | - |
| Release 2: ternary SRAM bitcell array | the array, written and read back after extraction (spec, Release 2) | not built | - | - |
