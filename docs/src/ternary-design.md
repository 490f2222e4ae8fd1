# Ternary cells: design note

This note covers the ternary cells `sti`, `sti_subrail`, `nti`, `pti`, the level shifters
`ls_lo2full`, `ls_hi2full` and `ls_dcvs`, and the isolation cell `tclamp0`: their circuits, their
layouts and what was measured on them.

* **Schematics**: `src/evtrit/cells/cdl/<cell>.cdl`, source files written from the circuit; no
  command of the project writes a schematic from a layout or an extraction. LVS holds each layout
  to its schematic.
* **Layouts**: `src/evtrit/cells/ternary.py`, one diffusion-chain spec per cell, drawn by the cell
  compiler (`src/evtrit/cellgen.py`); every landing check rebuilds, verifies (DRC in both decks,
  LVS) and simulates them after extraction (README, "Cells").
* **Benches**: `src/evtrit/bench/ternary.py` (`evtrit sim <cell> --corners tt,ss`), on the
  Magic-extracted netlist with R and C. Per-cell tables: `reports/sim/<cell>.sim.md`.

## Where the figures come from, and what was not run

Every figure in this note is filled in by `evtrit docs` (also `make docs`) from the schematics
(device tables and counts), the committed library LEF (`lib/evtrit.lef`: widths and areas), the
results of `evtrit sim` (`reports/sim/<cell>.sim.json`), the Liberty at tt
(`lib/evtrit__tt_025C_1v80.lib`, `evtrit liberty`: input capacitance) and the bring-up sheet
(`reports/sheet.csv`, `evtrit macro` then `evtrit sheet`: the rings). The note's source is
`docs/src/ternary-design.md`; the landing check fails when this file differs from what the
command writes from them (`tests/test_docs.py`).

* Corners: **tt** = tt models, {{ corner("tt").temp }} C, VDD {{ n(corner("tt").vdd, 2) }} V; **ss** = ss models,
  {{ corner("ss").temp }} C, VDD {{ n(corner("ss").vdd, 2) }} V. VMID = VDD / 2 from an ideal source; VSS = 0.
* Every figure is after extraction (layout with R and C). No figure of a schematic alone is kept.
* Not run: any corner other than tt and ss (ff and the 75-corner grid are rows of
  `reports/not-yet-met.md`), and any bench of a cell's internal nodes: the switching points of
  the detectors and shifters inside `sti_subrail` are described here, not measured; what is
  measured is the cell's transfer curve at its pins.

## Bench set-up

* ngspice with the kit's models (`pdk.spice_models`), `.option method=gear reltol=1e-4
  gmin=1e-15` in the DC and power benches (spec, Pass marks).
* DC: the input swept over its own range (VSS..VDD, or a shifter's sub-rail range) up and down;
  noise margins from the unity-gain points of the transfer curve (definitions stated once, in
  `src/evtrit/bench/ternary.py`); each state's margin is the least of the two sweeps (the sub-rail
  cells have hysteresis). Mark: every state at least {{ n(100 * levels.NM_MARK) }} % of VDD.
* State 0: the output with the input at VMID, against VMID (mark {{ levels.STATE0_MV }} mV).
* Static power: VDD and VMID, each |V * I|, in every input state.
* Timing: input steps between every ordered pair of levels, {{ bench.RAMP_PS }} ps ramps, {{ n(bench.LOAD_FF) }} fF on
  the output, 50 % to 50 % of each transition's own swing. Mid-band time: the output's 1 -> T
  transition through {{ bench.MIDBAND_V[0] }}-{{ bench.MIDBAND_V[1] }} V (scaled with VDD at ss).

## Summary

{{ sim_table() }}

{{ size_table("sti", "sti_subrail", "nti", "pti", "ls_lo2full", "ls_hi2full", "ls_dcvs", "tclamp0") }}

Input capacitance is the Liberty's `capacitance` of the pin at tt (`src/evtrit/charlib/`, checked
entry by entry by the independent Liberty checker). Static power, noise margins, state 0 and
arcs: `reports/sim/<cell>.sim.md`; marks: spec, Pass marks; targets beyond them (the sub-rail
cell's arcs, mid-band time and ring frequency): `reports/not-yet-met.md`.

## Cells

### sti: baseline STI ({{ count("sti") }} devices)

An NTI (a wide nFET against a weak long HVT pFET: it trips between VSS and VMID) and a PTI (a
wide LVT pFET against a narrow long nFET: it trips between VMID and VDD) both see A. Each is restored by an inverter (N -> NB, P -> PB). NB drives the rail pull-up, PB the rail
pull-down; E = NOR(N, PB) and EB = NAND(NB, P) drive the VMID transmission gate. With A at VMID
the NTI pFET and the PTI nFET both conduct: the baseline's state-0 crowbar, {{ pw("sti", "tt", "0") }} nW at tt
({{ pw("sti", "ss", "0") }} nW at ss) against {{ pw("sti", "tt", "T") }} nW and {{ pw("sti", "tt", "1") }} nW in states T and +1. Nothing filters the VMID
enable; the paper's ring of these cells quenches to the all-0 state. Ours, five extracted
cells with an enable stage and the readout (`ro_sti_5`), oscillates: {{ sheet("ro_sti_5", "ring frequency", "tt") }} MHz at tt and
{{ sheet("ro_sti_5", "ring frequency", "ss") }} MHz at ss, its node swinging {{ sheet("ro_sti_5", "ring swing (min / max)", "tt") }} V at tt (`reports/sheet.md`).

The transfer curve switches at {{ unity("sti", "tt", "up") }} V (up sweep) and
{{ unity("sti", "tt", "down") }} V (down sweep) at tt; least
noise margin {{ nm("sti", "tt") }} % of VDD at tt and {{ nm("sti", "ss") }} % at ss; state 0 within {{ s0("sti", "tt") }} mV of VMID.

{{ devices sti
XMN1 NTI pull-down (A)
XMP1 NTI weak pull-up (A)
XMN2 PTI weak pull-down (A)
XMP2 PTI pull-up (A)
XMN3 inverter N -> NB
XMP3 inverter N -> NB
XMN4 inverter P -> PB
XMP4 inverter P -> PB
XMN5A NOR2(N, PB) -> E
XMN5B NOR2(N, PB) -> E
XMP5A NOR2 series pull-up
XMP5B NOR2 series pull-up
XMN6A NAND2(NB, P) -> EB
XMN6B NAND2(NB, P) -> EB
XMP6A NAND2 pull-up
XMP6B NAND2 pull-up
XMPU Y pull-up for A = T
XMND Y pull-down for A = +1
XMNT VMID gate (E)
XMPT VMID gate (EB)
}}

### sti_subrail: sub-rail zero-crowbar STI ({{ count("sti_subrail") }} devices)

After the paper's sub-rail inverter, every device re-sized for the kit:

1. **Split detectors.** The low detector MDLN/MDLP works on [VSS, VMID] (MDLP: LVT in the
   isolated VMID n-well): LD = VMID iff A = T. The high detector MDHN (source VMID)/MDHP works on
   [VMID, VDD], with the **parallel LVT helper MDHH**: HD = VMID iff A = +1. With A = VMID the
   low pFET and the high nFET both have Vgs = 0: no detector current in state 0. The two
   detectors set the cell's switching points, {{ unity("sti_subrail", "tt", "up") }} V (up) and
   {{ unity("sti_subrail", "tt", "down") }} V (down) at tt.
2. **Feed-forward shifters without a cross-coupled pair.** LD -> LB/L and HD -> H/HB. Each is a
   ratio-free half-latch: a strong input device (MLN, Vgs = VMID; MHP, LVT, Vsg = VMID), a
   two-device stack to the other rail that is cut by the shifter's own output inverter in the
   state where the input device is on (MLP1/MLP2, MHN1/MHN2), and a **sub-rail kick** from VMID
   (MLKP in the VMID well + MLKN; MHKN + MHKP) that moves the node to VMID when the detector
   releases it, so that the output inverter (trip point below / above VMID) turns over. The
   kick switches are gated by the cell output Y, which keeps them on until Y has left its old
   rail and cuts them in every steady state. Unlike the paper's ratioed shifters, **no path joins
   two supplies in any steady state**: static power is leakage in all three states,
   {{ pw("sti_subrail", "tt", "T") }} / {{ pw("sti_subrail", "tt", "0") }} / {{ pw("sti_subrail", "tt", "1") }} nW in T / 0 / +1 at tt (the paper's state 0: {{ bench.PAPER["p0_nW"] }} nW).
3. **Rail drivers** MPU (gate LB) and MND (gate H), driven directly by the shifted detector
   outputs.
4. **NOR2 + asymmetric rise filter -> VMID gate.** E = high iff A = 0: the series pull-up
   MRP1/MRP2 (gates L, H; longer than minimum, a slow rise) against fast pull-downs MRN1 (gate LD)
   and MRN2 (gate H), then the inverter MEN/MEP (a weak fall of EB). MRN1 is driven by LD rather
   than L: when A falls from +1 to T, H falls (kick) before L rises (LD is slow), and without
   this the VMID gate would fire in the middle of the +1 -> T edge and Y would pause near VMID.
   MTN/MTP (MTP LVT) tie Y to VMID. Mid-band time of the output's 1 -> T edge:
   {{ mid("sti_subrail", "tt") }} ps at tt (the paper: {{ bench.PAPER["midband_ps"] }} ps).
5. **XMHC** (nFET, gate LD, H -> VSS) clears H whenever A = T. It is a design margin for cold
   corners, where the body-effect-limited kick MHKN (source VMID) can stall before H has
   crossed the HB trip point, and the Y-gated kick is cut as soon as Y rises in the +1 -> T
   direction. No cold corner has been run (see above); dropping XMHC gives a cell one device
   smaller, as the paper's.

The arcs are slow: from {{ fastest("sti_subrail", "tt") }} to {{ slowest("sti_subrail", "tt") }} at tt, up to
{{ slowest("sti_subrail", "ss") }} at ss. They are set by sub-rail nodes driven with VMID of gate drive,
and the VMID-source kicks work against the body effect (their nFETs' bodies are at VSS); a
triple-well version would remove it (spec, Release 2). The ring of five (`ro_sti_subrail_5`) runs at
{{ sheet("ro_sti_subrail_5", "ring frequency", "tt") }} MHz at tt and {{ sheet("ro_sti_subrail_5", "ring frequency", "ss") }} MHz at ss, rail to rail ({{ sheet("ro_sti_subrail_5", "ring swing (min / max)", "tt") }} V at tt).

{{ devices sti_subrail
XMDLN low detector pull-down
XMDLP low detector pull-up (VMID well)
XMDHN high detector pull-down to VMID
XMDHP high detector pull-up
XMDHH LVT helper, parallel to MDHP
XMLN LB pull-down (LD)
XMLP1 LB pull-up stack (LD)
XMLP2 LB pull-up stack (L), cut in state T
XMLKP LB kick from VMID (LD), VMID well
XMLKN LB kick switch (Y)
XMLIN inverter LB -> L
XMLIP inverter LB -> L
XMHP H pull-up (HD)
XMHN1 H pull-down stack (HD)
XMHN2 H pull-down stack (HB), cut in state +1
XMHKN H kick to VMID (HD)
XMHKP H kick switch (Y)
XMHIN inverter H -> HB
XMHIP inverter H -> HB
XMHC H clear in state T (LD)
XMPU Y pull-up for A = T (LB)
XMND Y pull-down for A = +1 (H)
XMRP1 NOR series pull-up (L), rise filter
XMRP2 NOR series pull-up (H), rise filter
XMRN1 E pull-down (LD)
XMRN2 E pull-down (H)
XMEN inverter E -> EB (weak fall)
XMEP inverter E -> EB
XMTN VMID gate (E)
XMTP VMID gate (EB)
}}

### nti: negative ternary inverter ({{ count("nti") }} devices)

A skewed inverter: a wide nFET against a weak long HVT pFET, so T -> +1 and 0, +1 -> T; it
switches at {{ unity("nti", "tt", "up") }} V at tt. The pull-up is weak by design (it sets the switching
point), so the output rise is slow: {{ tpd("nti", "tt", "0->T") }} ps at tt for input 0 -> T. State 0 draws
{{ pw("nti", "tt", "0") }} nW at tt (the pFET at Vsg = VMID).

{{ devices nti
XMN pull-down (wide)
XMP weak pull-up (long L)
}}

### pti: positive ternary inverter ({{ count("pti") }} devices)

A skewed inverter: a wide LVT pFET against a narrow long nFET, so T, 0 -> +1 and +1 -> T; it
switches at {{ unity("pti", "tt", "up") }} V at tt. In state 0 the nFET conducts with Vgs = VMID: a crowbar of
{{ pw("pti", "tt", "0") }} nW at tt. A two-device PTI cannot avoid it; a sub-rail PTI would be the high half of
`sti_subrail` (detector and shifter).

{{ devices pti
XMN weak pull-down (long L)
XMP pull-up (wide LVT)
}}

### ls_lo2full: [VSS, VMID] to full swing, non-inverting ({{ count("ls_lo2full") }} devices)

The low-side shifter of `sti_subrail` as a cell of its own, with the output inverter as Y: MN
pulls LB low when A = VMID; MP1/MP2 (gates A, Y) restore LB to VDD and are cut by Y while A is
high; the kick MKP (VMID well) + MKN (gate Y) lifts LB to VMID when A falls. MP1 is long to pull
the upward switching point down. Switching points at tt: {{ unity("ls_lo2full", "tt", "up") }} V (up),
{{ unity("ls_lo2full", "tt", "down") }} V (down); static power {{ pw("ls_lo2full", "tt", "0") }} / {{ pw("ls_lo2full", "tt", "1") }} nW with A low / high at tt.

{{ devices ls_lo2full
XMN LB pull-down (A)
XMP1 LB pull-up stack (A)
XMP2 LB pull-up stack (Y), cut while A is high
XMKP LB kick from VMID (A), VMID well
XMKN LB kick switch (Y)
XMIN output inverter LB -> Y
XMIP output inverter LB -> Y
}}

### ls_hi2full: [VMID, VDD] to full swing, non-inverting ({{ count("ls_hi2full") }} devices)

The high-side shifter of `sti_subrail`, with the output inverter as Y: MP (LVT) pulls H up when
A is at VMID; MN1/MN2 (gates A, Y) hold H low and are cut by Y while A is at VMID; the kick MKN
(source VMID, {{ dev("ls_hi2full", "XMKN")["m"] }} fingers) + MKP (gate Y) pulls H to VMID when A rises. The upward switching
point, {{ unity("ls_hi2full", "tt", "up") }} V at tt and {{ unity("ls_hi2full", "ss", "up") }} V at ss, is set by the body-effect-limited
kick and gives the smallest margin of the shifters: {{ nm("ls_hi2full", "tt") }} % of VDD at tt, {{ nm("ls_hi2full", "ss") }} % at ss.

{{ devices ls_hi2full
XMP H pull-up (A)
XMN1 H pull-down stack (A)
XMN2 H pull-down stack (Y), cut while A is at VMID
XMKN H kick to VMID (A)
XMKP H kick switch (Y)
XMIN output inverter H -> Y
XMIP output inverter H -> Y
}}

### ls_dcvs: DCVS, [VSS, VMID] complementary inputs to full swing ({{ count("ls_dcvs") }} devices)

MN1 (gate A) and MN2 (gate B = not A), {{ dev("ls_dcvs", "XMN1")["m"] }} and {{ dev("ls_dcvs", "XMN2")["m"] }} fingers, against cross-coupled long HVT
loads.
A minimum DCVS does not switch from a VMID-high input: the input pair must overpower a fully-on
load with only VMID of gate drive, so the pair is wide and the loads long. The noise margins are
for a complementary sweep (A rises while B falls). The output rise, through a weak load, is slow:
{{ tpd("ls_dcvs", "tt", "0->+1") }} ps at tt and {{ tpd("ls_dcvs", "ss", "0->+1") }} ps at ss, against {{ tpd("ls_dcvs", "tt", "+1->0") }} ps for the fall at tt. Static power is leakage
only ({{ pw("ls_dcvs", "tt", "1") }} nW at tt).

{{ devices ls_dcvs
XMN1 input pair (A)
XMN2 input pair (B)
XMP1 cross-coupled load (gate Y)
XMP2 cross-coupled load (gate X)
}}

### tclamp0: ternary clamp-to-0 ({{ count("tclamp0") }} devices), pins A, EN, Y; EN = 1 isolates

EN = 0: the pass gate MPN/MPP connects A to Y; all three levels pass, and Y follows A within
{{ follow("tclamp0", "tt") }} mV at tt and {{ follow("tclamp0", "ss") }} mV at ss over the whole A range. EN = 1: the pass gate opens and the
clamp gate MCN/MCP ties Y to VMID, the Kleene "unknown -> 0" safe value; isolated, Y stays
within {{ s0("tclamp0", "tt") }} mV (tt) and {{ s0("tclamp0", "ss") }} mV (ss) of VMID. ENB is made inside (MIN/MIP), so one enable
pin is needed. Both pFETs of the gates are LVT so that VMID passes with VMID of gate drive. The
cell is a pass structure, not a restoring gate: while passing, Y is driven from A's driver
through the pass gate, so its A -> Y delays (the slowest {{ slowest("tclamp0", "tt") }} at tt, from an ideal
source) add to the driver's own delay into the extra load. With A = +1 the cell draws
{{ pw("tclamp0", "tt", "1") }} nW at tt, delivered by A into VMID. The EN -> Y arcs are characterized in the Liberty
(`lib/`), not by this bench.

{{ devices tclamp0
XMIN inverter EN -> ENB
XMIP inverter EN -> ENB
XMPN pass gate A -> Y (ENB)
XMPP pass gate A -> Y (EN)
XMCN clamp gate VMID -> Y (EN)
XMCP clamp gate VMID -> Y (ENB)
}}

## Layouts

General: every VMID-well device is a pFET with body VMID and all its terminals within
[VSS, VMID]; every pFET whose drain can reach VDD is in the VDD well (the transmission-gate pFETs
XMTP, XMPT, XMPP, XMCP have a VMID terminal but sit in the VDD well, body VDD, as in `tiemid`).
The device tables above give each device's body; LVS holds the layout to them.

`sti_subrail` is the only large cell: {{ fingers("sti_subrail", "n") }} nFET fingers, {{ fingers("sti_subrail", "vdd") }} in the VDD band and
{{ fingers("sti_subrail", "vmid") }} in the VMID band, so the n band sets the width, {{ sites("sti_subrail") }} sites. Its spec in
`src/evtrit/cells/ternary.py` places, from left to right, the A-gated detectors, the LD/LB/L
shifter, the H shifter, E/EB and the output:

* Gate nets that appear in two or three bands share a poly column where the fingers line up:
  A (the detectors), LD, LB, H, HD, E, Y as a gate (MLKN, MHKP), HB, L.
* Diffusion sharing: MDHN, MHKN and MTN have a source on VMID; MDLN, MLN, MLIN, MRN1, MRN2, MEN,
  MND, MHC, MHN2 and MHIN on VSS; the VDD-band pull-ups on VDD. Series pairs with an internal
  node need no contact: MLP1-MLP2 (X1), MHN1-MHN2 (X2), MRP1-MRP2 (X3); MLKP-MLKN (K1) and
  MHKN-MHKP (K2) cross bands, so K1 and K2 take a short route.
* High-impedance, slow nodes, kept short and away from A and Y: LD and HD (driven with little
  current at VMID of gate drive), K1, K2, and H/LB during the kick: their capacitance adds to
  the slow arcs.
* The VMID gate MTN/MTP and the rail drivers MPU/MND all end on Y, next to each other and to
  the Y pin.
* A damaged copy with E and EB swapped on the VMID gate fails the state-0 check in the extracted
  simulation (`tests/test_ternary.py::test_vmid_enable_swapped_fails_simulation`, a damaged
  case of the landing check).

`sti`: the NTI and PTI share the A column; the two long devices (XMP1, XMN2) set much of its
width, {{ sites("sti") }} sites. Shifters: `ls_lo2full` needs the VMID well for MKP only and a K1 route from the
VMID band to MKN in the n band; `ls_hi2full` has its VMID-source kick (MKN, {{ dev("ls_hi2full", "XMKN")["m"] }} fingers) next
to the H node; `ls_dcvs` is two interleaved nFET rows (A and B must not be swapped: the cell is
asymmetric only through them) and two long loads. `tclamp0`: the two transmission gates share
the Y diffusion; A, Y and VMID are its analog nodes.

## Known limitations

* `sti_subrail` has one device more than the paper's sub-rail inverter (XMHC, above).
* Its arcs miss the targets at tt and ss (`reports/not-yet-met.md`): the sub-rail nodes are
  driven with VMID of gate drive (above).
* The shifters `ls_lo2full` and `ls_hi2full` are not purely feed-forward: each keeps a
  half-latch (its own output cuts the stack to the other rail), so that no path joins two
  supplies in either state; what they draw is leakage (the summary). There is no cross-coupled
  pair.
* `tclamp0` is non-restoring (a pass gate). A restoring Kleene guard (as in the paper) would be
  two sub-rail STIs plus enables.
* `pti` and `sti` keep the expected crowbar in state 0 (above).
