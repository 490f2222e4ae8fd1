<!-- written by `evtrit docs` from docs/src/template.md: edit that file, then run `evtrit docs` -->
# The evtrit row template

Every figure below is filled in by `evtrit docs` from the row template (`src/evtrit/template.py`),
the rule table (`src/evtrit/rules.py`, checked against the kit's decks by
`tests/test_foundation.py`), the committed library LEF (`lib/evtrit.lef`), the cells'
schematics and the P&R flow's settings (`flow/openroad/common.tcl`); the landing check fails when
this file differs from what the command writes (`tests/test_docs.py`).

* Height: 16 tracks of 0.34 um = **5.44 um**. Our SITE `evtrit_site` is **0.46 um**
  wide (declared in our LEF; the kit's `unithd` is not used). Cell widths are whole sites.
* Routing grid: horizontal tracks at y = 0.17 + 0.34 k, vertical tracks at x = 0.23 + 0.46 i,
  the same grid as the kit's met1/met2 tracks. Signal pins are li1 and each holds a track
  intersection (the pin label sits on it).
* **VDD** and **VSS**: met1 rails 0.48 um wide centred on the top and bottom edges, over an li1
  strip with an mcon at every site; shared by abutment.
* **VMID**: a met2 track 0.48 um wide centred at mid-height (y = 2.72), across the cell, **only
  in the cells that use VMID** (a device terminal on it: sti, sti_subrail, ls_lo2full,
  ls_hi2full, tclamp0, tiemid; and tap_vmid, which ties the VMID well). It is their VMID pin
  (LEF `USE POWER`, Liberty `pg_pin`). Every other cell draws no met2 at all: met2 is the P&R
  router's vertical layer, and a line across every row closed it.
* **VMID to the rows** (the power grid's job, `template.vmid_strap`): a met3 strap 0.48 um wide
  along the middle of every row, joined to the grid's VMID met4 stripes by via3, and a via2 from
  the strap onto each VMID track, one per 5 um of track and at least one per cell
  (`flow/openroad/pdn.tcl` draws the straps, `vmid.tcl` the via2 after placement; the abutment
  array and the macro build draw the same). A cell that uses VMID but is left off its strap is
  caught: by OpenROAD's power-grid check in the P&R flow (an unconnected VMID pin) and by LVS in
  the abutment array (tests `test_vmid_cell_left_off_its_strap_is_caught`). The strap costs the
  two met3 tracks beside it in every row.

## In-cell routing and pins

The cell compiler routes each cell on li1 and met1 (and met2 in the few dense cells that carry
the VMID track anyway), so that a P&R router finds its pins and a free grid around them:

* **met1 on the track grid** (`cellgen.MET1_GRIDS`, checked by `cellgen.met1_off_grid` and
  `tests/test_routability.py`): horizontal met1 and every mcon / via landing sit centred on a y
  track (a landing is at most 0.26 um tall, via.1a and twice via.4a, so it never reaches a
  neighbouring track), vertical met1 is 0.14 um wide (m1.1) and centred on an x track. The only
  exception is the via stack onto the VMID track at y = 2.72. The dense ternary cells that find
  no routing on this grid declare a looser one (`Spec.met1_grids`: sti with vertical jumpers also
  on S/D columns, sti_subrail on the half-track grid); they are listed in `reports/not-yet-met.md`.
* **Outputs on li1** where the cell has room, as the kit's cells: the compiler keeps the gate
  contacts off the li1 way an output needs across a contact channel (inv_x1, nand2_x1, nor2_x1,
  the inverters' and shifters' outputs are li1 only); where an output must cross on met1, that
  met1 is on the track grid and part of the pin (those outputs are listed in
  `reports/not-yet-met.md`).
* **Inputs**: a gate contact of an input is placed where its li1 holds an x track (out to a site
  from its gate), and an input with a single track crossing gets a second gate contact in the
  other channel where one fits, joined through the gate's poly: two access points. The inputs
  still with one crossing are listed in `reports/not-yet-met.md`.
* `areaid.standardc` and `prBoundary.boundary` on every cell outline.

## Bands: where the wells sit

```
 y (um)
 5.44  ==== VDD met1 rail =====================================  (row edge, shared)
 5.06  . . hvtp edge strip (every cell) . . . . . . . . . . .
       VDD n-well band: pfet_01v8_hvt  diffusion 3.55 .. 5.205
                        pfet_01v8_lvt  diffusion 3.55 .. 4.68
 3.33  - - VDD well edge - - - - - - - - - - - - - - - - - - -
 3.23  contact channel CH_HI (gate contacts, npc band)
       p band (substrate at VSS): nfet_01v8                  diffusion 1.805 .. 2.955
 2.72  ---- VMID met2 track (cells that use VMID) ----
 1.53  contact channel CH_LO (gate contacts, npc band)
 1.43  - - VMID well edge  - - - - - - - - - - - - - - - - - -
       VMID n-well band (isolated, body at VMID): pFETs     diffusion 0.235 .. 1.21
                                          (pfet_01v8_lvt   diffusion 0.76 .. 1.21)
 0.38  . . hvtp edge strip (every cell) . . . . . . . . . . .
 0.00  ==== VSS met1 rail =====================================  (row edge, shared)
```

* The **VDD n-well** runs from y = 3.33 to the top edge; the **isolated VMID n-well** from the
  bottom edge to y = 1.43; between them the **p band** (substrate, tied to VSS by `tap_vss`).
  Every cell draws all three bands across its whole width, so any cell abuts any other
  left-right and the wells merge into continuous bands along the row.
* Rows abut top to bottom with **alternate rows flipped**: VDD edge meets VDD edge (the two VDD
  wells merge) and VSS edge meets VSS edge (the two VMID wells merge). An n-well therefore only
  ever meets an n-well of its own potential.
* The two wells of different potential are 1.90 um apart: more than **nwell.2a** (1.27 um),
  which neither deck can apply by potential, recomputed from both decks
  (`rules.nwell_spacing_different_potential`).
* Band edges follow from the rules: VMID-well top >= pFET top + difftap.8 and <= nFET bottom -
  difftap.9; VDD-well bottom likewise (asserted in `template._check_bands`).
* Gate contacts live in two **contact channels** on the well boundaries (y = 1.53 and 3.23),
  one li1 track each: a poly licon there is licon.14 from n diffusion and licon.9 + nsd.5a from
  p diffusion; the channels carry npc (licon.15) and no implant.
* Implants are full-width bands (psdm over both pFET bands, nsdm over the p band); a psdm strip
  of nsdm.2 width is kept along both row edges in every cell (taps included), so flipped rows
  never meet a different implant across an edge. `hvtp` covers both pFET bands in every cell
  (cut back around LVT gates, see below).

## Row edges

Rows abut flipped, so whatever a cell draws near y = 0 or y = 5.44 faces the mirror image of
some other cell. The template keeps every rule across that edge by construction (`template.py`,
asserted in `_check_bands`, tested in `tests/test_foundation.py::test_row_edge_template`):

| what | rule | number |
|---|---|---|
| pFET diffusion to the row edge (`EDGE_DIFF`) | poly.8 end cap + poly.2 / 2, at least difftap.8 | 0.13 + 0.105 = **0.235** |
| `hvtp` strip along both row edges in every cell, taps and fill included (`EDGE_HVTP`) | hvtp.1 | **0.38** |
| `hvtp` to an LVT channel, in x and in y (`LVT_KEEP`) | more than lvtn.9 / 2 (0.37) | **0.38** |
| LVT channel to the row edge (`LVT_EDGE`) | max(EDGE_HVTP + LVT_KEEP, lvtn.9 - EDGE_DIFF) | max(0.76, 0.505) = **0.76** |

* **poly.2**: a gate end cap is at most 5.44 - 0.235 + 0.13 = 5.335, so the flipped
  neighbour's mirrored end cap is 0.21 away.
* **hvtp / lvtn**: the cut that takes `hvtp` away around an LVT device (its gates + LVT_KEEP in
  x) runs from the well edge to the strip and no further, and the device's `lvtn` spans the same
  y range. Across the edge the two rows' strips join into one 0.76 um strip: no hvtp sliver or
  notch (hvtp.1, hvtp.2) and no lvtn within lvtn.2 of the neighbour's (lvtn.1a, lvtn.2). `lvtn`
  encloses the LVT channel in y by 0.22 (well side) and LVT_KEEP (strip side); Magic
  derives the device type from `lvtn` over the channel (pfetlvt), so the whole channel must be
  under it. Note: lvtn meets the hvtp strip edge to edge; neither kit deck checks a spacing
  between the two layers (the foundry's lvtn.9 text asks for a spacing between lvtn and hvtp; Magic
  checks it as the channel-to-channel 0.74 above).
* **lvtn.9** (Magic: LVT channel to HVT channel, 0.74): an LVT channel is at least 0.76 from the
  edge and an HVT channel at least 0.235, so 0.995 apart across the edge. `cellgen` refuses an
  LVT device outside these limits with a `CellError` ("split the device into more fingers"):
  `ls_hi2full`'s XMP, 1.7 um wide, is drawn as 2 fingers of 0.85 um, and its schematic says
  `w=0.85 m=2`.

## Taps

* `tap_vdd` (n+ tap in the VDD well), `tap_vss` (p+ tap in the p band, li1 to the VSS rail),
  `tap_vmid` (n+ tap in the VMID well, up to its VMID met2 track, which the row's strap reaches
  by via2). Cells carry no taps.
* **Tap policy** (`template.TAP_PITCH_SITES`, `TAP_GROUP_SITES`, `TAP_RUN_SITES`): a tap group
  (tap_vdd, tap_vss, tap_vmid; 6 sites) at both ends of every row and every **56 sites** along
  it, so a run of at most **50 sites** (23.00 um) of cells between two groups. Each tap repeats
  56 sites (25.76 um) later, so no diffusion is farther than 12.88 um from a tap of its kind
  (latch-up LU.2 / LU.3: 15 um, Magic full style). The P&R flow places its groups the same
  way (`flow/openroad/common.tcl`: `TAP_PITCH` 26.0 um -> `PITCH_SITES` = 56,
  `GROUP_SITES` 6; `taps.tcl`), and the abutment array (`abut.py`) builds its rows under the
  same policy; `tests/test_abut.py` checks that the Tcl names the same numbers.
* Two cells whose widths add up to more than 50 sites can never abut under this policy (e.g.
  `sti_subrail`, 48 sites, with anything wider than 2 sites): `evtrit abut` lists those pairs
  as `unplaceable_pairs` with the reason; every other ordered pair is in the array.

## The abutment array (`evtrit abut`)

Every cell next to every other (both orders, and next to itself where it fits), rows flipped
alternately, under the tap policy above. Checked by Magic (full style) and the kit's KLayout
deck, and by **LVS**: Magic extracts the array and netgen compares it with a netlist written
from the placement (each instance its cell's schematic subcircuit, connected in the cell's
declared port order, which LVS also holds each schematic's `.subckt` line to; VDD, VSS and VMID one
net each, named by top-level pins on every row's rails and VMID strap; every signal pin of every
instance a net of its own). A short across a cell boundary (`tests/test_abut.py` plants an li1
bridge between two pins of neighbouring cells) or a device formed across one fails the match.
* Well potentials are cell ports: the VDD well carries an `nwell.pin` label VDD, the VMID well
  VMID and the p band a `pwell.pin` label VSS, so the extracted bodies are named by their supply.

![two rows of cells, the upper row flipped, between tap groups](template.png)

*Two rows rendered by KLayout from real GDS (`make docs`, `views/render.py`) (`tap_vdd tap_vss tap_vmid inv_x1 tiemid tiehi
fill_1 tap_vmid tap_vss tap_vdd`), the upper row flipped so that the two rows share the VDD
rail and the merged VDD well.*
