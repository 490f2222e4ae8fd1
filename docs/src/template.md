# The evtrit row template

Every figure below is filled in by `evtrit docs` from the row template (`src/evtrit/template.py`),
the rule table (`src/evtrit/rules.py`, checked against the kit's decks by
`tests/test_foundation.py`), the committed library LEF (`lib/evtrit.lef`), the cells'
schematics and the P&R flow's settings (`flow/openroad/common.tcl`); the landing check fails when
this file differs from what the command writes (`tests/test_docs.py`).

* Height: {{ t.TRACKS }} tracks of {{ t.TRACK }} um = **{{ n(t.HEIGHT, 2) }} um**. Our SITE `{{ t.SITE_NAME }}` is **{{ t.SITE }} um**
  wide (declared in our LEF; the kit's `unithd` is not used). Cell widths are whole sites.
* Routing grid: horizontal tracks at y = {{ t.track_y(0) }} + {{ t.TRACK }} k, vertical tracks at x = {{ t.track_x(0) }} + {{ t.SITE }} i,
  the same grid as the kit's met1/met2 tracks. Signal pins are li1 and each holds a track
  intersection (the pin label sits on it).
* **VDD** and **VSS**: met1 rails {{ t.RAIL_W }} um wide centred on the top and bottom edges, over an li1
  strip with an mcon at every site; shared by abutment.
* **VMID**: a met2 track {{ t.VMID_W }} um wide centred at mid-height (y = {{ n(t.VMID_Y, 2) }}), across the cell, **only
  in the cells that use VMID** (a device terminal on it: sti, sti_subrail, ls_lo2full,
  ls_hi2full, tclamp0, tiemid; and tap_vmid, which ties the VMID well). It is their VMID pin
  (LEF `USE POWER`, Liberty `pg_pin`). Every other cell draws no met2 at all: met2 is the P&R
  router's vertical layer, and a line across every row closed it.
* **VMID to the rows** (the power grid's job, `template.vmid_strap`): a met3 strap {{ t.VMID_STRAP_W }} um wide
  along the middle of every row, joined to the grid's VMID met4 stripes by via3, and a via2 from
  the strap onto each VMID track, one per {{ t.VMID_VIA_PITCH }} um of track and at least one per cell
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
  track (a landing is at most {{ rule("via.1a") + 2 * rule("via.4a") }} um tall, via.1a and twice via.4a, so it never reaches a
  neighbouring track), vertical met1 is {{ rule("m1.1") }} um wide (m1.1) and centred on an x track. The only
  exception is the via stack onto the VMID track at y = {{ n(t.VMID_Y, 2) }}. The dense ternary cells that find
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
 {{ n(t.HEIGHT, 2) }}  ==== VDD met1 rail =====================================  (row edge, shared)
 {{ n(t.HEIGHT - t.EDGE_HVTP, 2) }}  . . hvtp edge strip (every cell) . . . . . . . . . . .
       VDD n-well band: pfet_01v8_hvt  diffusion {{ t.P_Y0 }} .. {{ t.P_Y1 }}
                        pfet_01v8_lvt  diffusion {{ t.P_Y0 }} .. {{ t.LVT_P_Y1 }}
 {{ n(t.WELL_VDD_Y0, 2) }}  - - VDD well edge - - - - - - - - - - - - - - - - - - -
 {{ n(t.CH_HI, 2) }}  contact channel CH_HI (gate contacts, npc band)
       p band (substrate at VSS): nfet_01v8                  diffusion {{ t.N_Y0 }} .. {{ t.N_Y1 }}
 {{ n(t.VMID_Y, 2) }}  ---- VMID met2 track (cells that use VMID) ----
 {{ n(t.CH_LO, 2) }}  contact channel CH_LO (gate contacts, npc band)
 {{ n(t.WELL_VMID_Y1, 2) }}  - - VMID well edge  - - - - - - - - - - - - - - - - - -
       VMID n-well band (isolated, body at VMID): pFETs     diffusion {{ t.VMIDP_Y0 }} .. {{ t.VMIDP_Y1 }}
                                          (pfet_01v8_lvt   diffusion {{ t.LVT_VMIDP_Y0 }} .. {{ t.VMIDP_Y1 }})
 {{ n(t.EDGE_HVTP, 2) }}  . . hvtp edge strip (every cell) . . . . . . . . . . .
 {{ n(0, 2) }}  ==== VSS met1 rail =====================================  (row edge, shared)
```

* The **VDD n-well** runs from y = {{ t.WELL_VDD_Y0 }} to the top edge; the **isolated VMID n-well** from the
  bottom edge to y = {{ t.WELL_VMID_Y1 }}; between them the **p band** (substrate, tied to VSS by `tap_vss`).
  Every cell draws all three bands across its whole width, so any cell abuts any other
  left-right and the wells merge into continuous bands along the row.
* Rows abut top to bottom with **alternate rows flipped**: VDD edge meets VDD edge (the two VDD
  wells merge) and VSS edge meets VSS edge (the two VMID wells merge). An n-well therefore only
  ever meets an n-well of its own potential.
* The two wells of different potential are {{ n(t.WELL_VDD_Y0 - t.WELL_VMID_Y1, 2) }} um apart: more than **nwell.2a** ({{ rule("nwell.2a") }} um),
  which neither deck can apply by potential, recomputed from both decks
  (`rules.nwell_spacing_different_potential`).
* Band edges follow from the rules: VMID-well top >= pFET top + difftap.8 and <= nFET bottom -
  difftap.9; VDD-well bottom likewise (asserted in `template._check_bands`).
* Gate contacts live in two **contact channels** on the well boundaries (y = {{ t.CH_LO }} and {{ t.CH_HI }}),
  one li1 track each: a poly licon there is licon.14 from n diffusion and licon.9 + nsd.5a from
  p diffusion; the channels carry npc (licon.15) and no implant.
* Implants are full-width bands (psdm over both pFET bands, nsdm over the p band); a psdm strip
  of nsdm.2 width is kept along both row edges in every cell (taps included), so flipped rows
  never meet a different implant across an edge. `hvtp` covers both pFET bands in every cell
  (cut back around LVT gates, see below).

## Row edges

Rows abut flipped, so whatever a cell draws near y = 0 or y = {{ n(t.HEIGHT, 2) }} faces the mirror image of
some other cell. The template keeps every rule across that edge by construction (`template.py`,
asserted in `_check_bands`, tested in `tests/test_foundation.py::test_row_edge_template`):

| what | rule | number |
|---|---|---|
| pFET diffusion to the row edge (`EDGE_DIFF`) | poly.8 end cap + poly.2 / 2, at least difftap.8 | {{ rule("poly.8") }} + {{ rule("poly.2") / 2 }} = **{{ t.EDGE_DIFF }}** |
| `hvtp` strip along both row edges in every cell, taps and fill included (`EDGE_HVTP`) | hvtp.1 | **{{ t.EDGE_HVTP }}** |
| `hvtp` to an LVT channel, in x and in y (`LVT_KEEP`) | more than lvtn.9 / 2 ({{ rule("lvtn.9") / 2 }}) | **{{ t.LVT_KEEP }}** |
| LVT channel to the row edge (`LVT_EDGE`) | max(EDGE_HVTP + LVT_KEEP, lvtn.9 - EDGE_DIFF) | max({{ t.EDGE_HVTP + t.LVT_KEEP }}, {{ rule("lvtn.9") - t.EDGE_DIFF }}) = **{{ t.LVT_EDGE }}** |

* **poly.2**: a gate end cap is at most {{ n(t.HEIGHT, 2) }} - {{ t.EDGE_DIFF }} + {{ rule("poly.8") }} = {{ t.HEIGHT - t.EDGE_DIFF + rule("poly.8") }}, so the flipped
  neighbour's mirrored end cap is {{ 2 * (t.EDGE_DIFF - rule("poly.8")) }} away.
* **hvtp / lvtn**: the cut that takes `hvtp` away around an LVT device (its gates + LVT_KEEP in
  x) runs from the well edge to the strip and no further, and the device's `lvtn` spans the same
  y range. Across the edge the two rows' strips join into one {{ 2 * t.EDGE_HVTP }} um strip: no hvtp sliver or
  notch (hvtp.1, hvtp.2) and no lvtn within lvtn.2 of the neighbour's (lvtn.1a, lvtn.2). `lvtn`
  encloses the LVT channel in y by {{ t.P_Y0 - t.WELL_VDD_Y0 }} (well side) and LVT_KEEP (strip side); Magic
  derives the device type from `lvtn` over the channel (pfetlvt), so the whole channel must be
  under it. Note: lvtn meets the hvtp strip edge to edge; neither kit deck checks a spacing
  between the two layers (the foundry's lvtn.9 text asks for a spacing between lvtn and hvtp; Magic
  checks it as the channel-to-channel {{ rule("lvtn.9") }} above).
* **lvtn.9** (Magic: LVT channel to HVT channel, {{ rule("lvtn.9") }}): an LVT channel is at least {{ t.LVT_EDGE }} from the
  edge and an HVT channel at least {{ t.EDGE_DIFF }}, so {{ t.LVT_EDGE + t.EDGE_DIFF }} apart across the edge. `cellgen` refuses an
  LVT device outside these limits with a `CellError` ("split the device into more fingers"):
  `ls_hi2full`'s XMP, {{ dev("ls_hi2full", "XMP")["w"] * dev("ls_hi2full", "XMP")["m"] }} um wide, is drawn as {{ dev("ls_hi2full", "XMP")["m"] }} fingers of {{ dev("ls_hi2full", "XMP")["w"] }} um, and its schematic says
  `w={{ dev("ls_hi2full", "XMP")["w"] }} m={{ dev("ls_hi2full", "XMP")["m"] }}`.

## Taps

* `tap_vdd` (n+ tap in the VDD well), `tap_vss` (p+ tap in the p band, li1 to the VSS rail),
  `tap_vmid` (n+ tap in the VMID well, up to its VMID met2 track, which the row's strap reaches
  by via2). Cells carry no taps.
* **Tap policy** (`template.TAP_PITCH_SITES`, `TAP_GROUP_SITES`, `TAP_RUN_SITES`): a tap group
  (tap_vdd, tap_vss, tap_vmid; {{ t.TAP_GROUP_SITES }} sites) at both ends of every row and every **{{ t.TAP_PITCH_SITES }} sites** along
  it, so a run of at most **{{ t.TAP_RUN_SITES }} sites** ({{ n(t.TAP_RUN_SITES * t.SITE, 2) }} um) of cells between two groups. Each tap repeats
  {{ t.TAP_PITCH_SITES }} sites ({{ n(t.TAP_PITCH_SITES * t.SITE, 2) }} um) later, so no diffusion is farther than {{ n(t.TAP_PITCH_SITES * t.SITE / 2, 2) }} um from a tap of its kind
  (latch-up LU.2 / LU.3: {{ t.LATCHUP_TAP_DISTANCE }} um, Magic full style). The P&R flow places its groups the same
  way (`flow/openroad/common.tcl`: `TAP_PITCH` {{ tcl("flow/openroad/common.tcl", "TAP_PITCH") }} um -> `PITCH_SITES` = {{ t.TAP_PITCH_SITES }},
  `GROUP_SITES` {{ tcl("flow/openroad/common.tcl", "GROUP_SITES") }}; `taps.tcl`), and the abutment array (`abut.py`) builds its rows under the
  same policy; `tests/test_abut.py` checks that the Tcl names the same numbers.
* Two cells whose widths add up to more than {{ t.TAP_RUN_SITES }} sites can never abut under this policy (e.g.
  `sti_subrail`, {{ sites("sti_subrail") }} sites, with anything wider than {{ t.TAP_RUN_SITES - sites("sti_subrail") }} sites): `evtrit abut` lists those pairs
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
