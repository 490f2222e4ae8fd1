<!-- written by `evtrit docs` from docs/src/ternary-design.md: edit that file, then run `evtrit docs` -->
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

* Corners: **tt** = tt models, 25 C, VDD 1.80 V; **ss** = ss models,
  100 C, VDD 1.60 V. VMID = VDD / 2 from an ideal source; VSS = 0.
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
  cells have hysteresis). Mark: every state at least 10 % of VDD.
* State 0: the output with the input at VMID, against VMID (mark 9.51 mV).
* Static power: VDD and VMID, each |V * I|, in every input state.
* Timing: input steps between every ordered pair of levels, 60 ps ramps, 15 fF on
  the output, 50 % to 50 % of each transition's own swing. Mid-band time: the output's 1 -> T
  transition through 0.65-1.15 V (scaled with VDD at ss).

## Summary

| cell | marks tt / ss | worst noise margin % VDD, tt / ss | state 0 vs VMID mV, tt / ss | static power nW at tt, T / 0 / +1 (VDD + VMID) | slowest arc at 15 fF ps, tt / ss | 1 -> T mid-band ps, tt |
|---|---|---|---|---|---|---|
| sti | pass / pass | 16.89 / 16.63 | 0.00 / 0.00 | 0.01 / 5208.13 / 20.19 | 1217 / 2047 | 65.1 |
| sti_subrail | pass / pass | 17.22 / 17.25 | 0.00 / 0.00 | 21.63 / 5.04 / 5.05 | 4962 / 10488 | 129.2 |
| nti | pass / pass | 13.94 / 13.77 | - / - | 0.00 / 22.93 / 0.00 | 2078 / 3459 | 10.4 |
| pti | pass / pass | 15.90 / 14.16 | - / - | 0.00 / 5185.23 / 20.17 | 899 / 1661 | 377.8 |
| ls_lo2full | pass / pass | 16.11 / 15.75 | - / - | - / 0.00 / 8.41 | 1655 / 3421 | - |
| ls_hi2full | pass / pass | 12.39 / 11.00 | - / - | - / 5.41 / 10.09 | 1856 / 3990 | - |
| ls_dcvs | pass / pass | 13.39 / 11.69 | - / - | - / 0.00 / 0.00 | 2835 / 4749 | - |
| tclamp0 | pass / pass | - / - | 0.03 / 0.21 | 0.00 / 0.00 / 1.50 | 73 / 105 | - |

Paper (PEX, tt) for the sub-rail STI: 69.7 ps mid-band crossing, 14.57 nW state-0 power (reported, not gated).

| cell | devices | width (sites) | area (um2) | input capacitance at tt (fF) |
|---|---|---|---|---|
| sti | 20 | 29 | 72.57 | A 24.64 |
| sti_subrail | 30 | 48 | 120.12 | A 21.37 |
| nti | 2 | 5 | 12.51 | A 8.64 |
| pti | 2 | 11 | 27.53 | A 16.72 |
| ls_lo2full | 7 | 13 | 32.53 | A 8.77 |
| ls_hi2full | 7 | 21 | 52.55 | A 16.20 |
| ls_dcvs | 4 | 14 | 35.03 | A 12.08, B 12.91 |
| tclamp0 | 6 | 12 | 30.03 | A 13.79, EN 8.60 |

Input capacitance is the Liberty's `capacitance` of the pin at tt (`src/evtrit/charlib/`, checked
entry by entry by the independent Liberty checker). Static power, noise margins, state 0 and
arcs: `reports/sim/<cell>.sim.md`; marks: spec, Pass marks; targets beyond them (the sub-rail
cell's arcs, mid-band time and ring frequency): `reports/not-yet-met.md`.

## Cells

### sti: baseline STI (20 devices)

An NTI (a wide nFET against a weak long HVT pFET: it trips between VSS and VMID) and a PTI (a
wide LVT pFET against a narrow long nFET: it trips between VMID and VDD) both see A. Each is restored by an inverter (N -> NB, P -> PB). NB drives the rail pull-up, PB the rail
pull-down; E = NOR(N, PB) and EB = NAND(NB, P) drive the VMID transmission gate. With A at VMID
the NTI pFET and the PTI nFET both conduct: the baseline's state-0 crowbar, 5208.13 nW at tt
(2091.93 nW at ss) against 0.01 nW and 20.19 nW in states T and +1. Nothing filters the VMID
enable; the paper's ring of these cells quenches to the all-0 state. Ours, five extracted
cells with an enable stage and the readout (`ro_sti_5`), oscillates: 99.36 MHz at tt and
58.84 MHz at ss, its node swinging -0.019 / 1.826 V at tt (`reports/sheet.md`).

The transfer curve switches at 0.593 / 0.596 / 1.331 / 1.334 V (up sweep) and
0.593 / 0.596 / 1.331 / 1.334 V (down sweep) at tt; least
noise margin 16.89 % of VDD at tt and 16.63 % at ss; state 0 within 0.00 mV of VMID.

| device | model | body | D G S | W (um) x fingers / L (um) | role |
|---|---|---|---|---|---|
| XMN1 | nfet_01v8 | p band (VSS) | N A VSS | 0.9 x 3 / 0.15 | NTI pull-down (A) |
| XMP1 | pfet_01v8_hvt | VDD well | N A VDD | 0.42 / 1 | NTI weak pull-up (A) |
| XMN2 | nfet_01v8 | p band (VSS) | P A VSS | 0.42 / 2 | PTI weak pull-down (A) |
| XMP2 | pfet_01v8_lvt | VDD well | P A VDD | 0.85 x 4 / 0.35 | PTI pull-up (A) |
| XMN3 | nfet_01v8 | p band (VSS) | NB N VSS | 0.84 / 0.15 | inverter N -> NB |
| XMP3 | pfet_01v8_hvt | VDD well | NB N VDD | 0.42 / 0.15 | inverter N -> NB |
| XMN4 | nfet_01v8 | p band (VSS) | PB P VSS | 0.42 / 0.15 | inverter P -> PB |
| XMP4 | pfet_01v8_hvt | VDD well | PB P VDD | 0.84 / 0.15 | inverter P -> PB |
| XMN5A | nfet_01v8 | p band (VSS) | E N VSS | 0.42 / 0.15 | NOR2(N, PB) -> E |
| XMN5B | nfet_01v8 | p band (VSS) | E PB VSS | 0.42 / 0.15 | NOR2(N, PB) -> E |
| XMP5A | pfet_01v8_hvt | VDD well | X5 N VDD | 0.42 / 0.15 | NOR2 series pull-up |
| XMP5B | pfet_01v8_hvt | VDD well | E PB X5 | 0.42 / 0.15 | NOR2 series pull-up |
| XMN6A | nfet_01v8 | p band (VSS) | X6 NB VSS | 0.84 / 0.15 | NAND2(NB, P) -> EB |
| XMN6B | nfet_01v8 | p band (VSS) | EB P X6 | 0.84 / 0.15 | NAND2(NB, P) -> EB |
| XMP6A | pfet_01v8_hvt | VDD well | EB NB VDD | 0.84 / 0.15 | NAND2 pull-up |
| XMP6B | pfet_01v8_hvt | VDD well | EB P VDD | 0.84 / 0.15 | NAND2 pull-up |
| XMPU | pfet_01v8_hvt | VDD well | Y NB VDD | 0.85 x 2 / 0.15 | Y pull-up for A = T |
| XMND | nfet_01v8 | p band (VSS) | Y PB VSS | 0.84 / 0.15 | Y pull-down for A = +1 |
| XMNT | nfet_01v8 | p band (VSS) | Y E VMID | 0.9 / 0.15 | VMID gate (E) |
| XMPT | pfet_01v8_hvt | VDD well | Y EB VMID | 0.85 x 2 / 0.15 | VMID gate (EB) |

### sti_subrail: sub-rail zero-crowbar STI (30 devices)

After the paper's sub-rail inverter, every device re-sized for the kit:

1. **Split detectors.** The low detector MDLN/MDLP works on [VSS, VMID] (MDLP: LVT in the
   isolated VMID n-well): LD = VMID iff A = T. The high detector MDHN (source VMID)/MDHP works on
   [VMID, VDD], with the **parallel LVT helper MDHH**: HD = VMID iff A = +1. With A = VMID the
   low pFET and the high nFET both have Vgs = 0: no detector current in state 0. The two
   detectors set the cell's switching points, 0.492 / 0.495 / 1.486 / 1.490 V (up) and
   0.486 / 0.490 / 1.459 / 1.462 V (down) at tt.
2. **Feed-forward shifters without a cross-coupled pair.** LD -> LB/L and HD -> H/HB. Each is a
   ratio-free half-latch: a strong input device (MLN, Vgs = VMID; MHP, LVT, Vsg = VMID), a
   two-device stack to the other rail that is cut by the shifter's own output inverter in the
   state where the input device is on (MLP1/MLP2, MHN1/MHN2), and a **sub-rail kick** from VMID
   (MLKP in the VMID well + MLKN; MHKN + MHKP) that moves the node to VMID when the detector
   releases it, so that the output inverter (trip point below / above VMID) turns over. The
   kick switches are gated by the cell output Y, which keeps them on until Y has left its old
   rail and cuts them in every steady state. Unlike the paper's ratioed shifters, **no path joins
   two supplies in any steady state**: static power is leakage in all three states,
   21.63 / 5.04 / 5.05 nW in T / 0 / +1 at tt (the paper's state 0: 14.57 nW).
3. **Rail drivers** MPU (gate LB) and MND (gate H), driven directly by the shifted detector
   outputs.
4. **NOR2 + asymmetric rise filter -> VMID gate.** E = high iff A = 0: the series pull-up
   MRP1/MRP2 (gates L, H; longer than minimum, a slow rise) against fast pull-downs MRN1 (gate LD)
   and MRN2 (gate H), then the inverter MEN/MEP (a weak fall of EB). MRN1 is driven by LD rather
   than L: when A falls from +1 to T, H falls (kick) before L rises (LD is slow), and without
   this the VMID gate would fire in the middle of the +1 -> T edge and Y would pause near VMID.
   MTN/MTP (MTP LVT) tie Y to VMID. Mid-band time of the output's 1 -> T edge:
   129.2 ps at tt (the paper: 69.7 ps).
5. **XMHC** (nFET, gate LD, H -> VSS) clears H whenever A = T. It is a design margin for cold
   corners, where the body-effect-limited kick MHKN (source VMID) can stall before H has
   crossed the HB trip point, and the Y-gated kick is cut as soon as Y rises in the +1 -> T
   direction. No cold corner has been run (see above); dropping XMHC gives a cell one device
   smaller, as the paper's.

The arcs are slow: from 1461 ps (input 0->+1) to 4962 ps (input +1->0) at tt, up to
10488 ps (input +1->0) at ss. They are set by sub-rail nodes driven with VMID of gate drive,
and the VMID-source kicks work against the body effect (their nFETs' bodies are at VSS); a
triple-well version would remove it (spec, Release 2). The ring of five (`ro_sti_subrail_5`) runs at
36.95 MHz at tt and 19.37 MHz at ss, rail to rail (-0.016 / 1.807 V at tt).

| device | model | body | D G S | W (um) x fingers / L (um) | role |
|---|---|---|---|---|---|
| XMDLN | nfet_01v8 | p band (VSS) | LD A VSS | 0.9 x 3 / 0.15 | low detector pull-down |
| XMDLP | pfet_01v8_lvt | VMID well | LD A VMID | 0.42 x 2 / 1 | low detector pull-up (VMID well) |
| XMDHN | nfet_01v8 | p band (VSS) | HD A VMID | 0.9 x 4 / 0.15 | high detector pull-down to VMID |
| XMDHP | pfet_01v8_hvt | VDD well | HD A VDD | 0.42 x 3 / 0.15 | high detector pull-up |
| XMDHH | pfet_01v8_lvt | VDD well | HD A VDD | 0.42 x 2 / 1 | LVT helper, parallel to MDHP |
| XMLN | nfet_01v8 | p band (VSS) | LB LD VSS | 0.9 x 2 / 0.15 | LB pull-down (LD) |
| XMLP1 | pfet_01v8_hvt | VDD well | X1 LD VDD | 0.42 / 0.15 | LB pull-up stack (LD) |
| XMLP2 | pfet_01v8_lvt | VDD well | LB L X1 | 0.84 x 2 / 0.35 | LB pull-up stack (L), cut in state T |
| XMLKP | pfet_01v8_lvt | VMID well | K1 LD VMID | 0.42 / 0.35 | LB kick from VMID (LD), VMID well |
| XMLKN | nfet_01v8 | p band (VSS) | LB Y K1 | 0.42 / 0.15 | LB kick switch (Y) |
| XMLIN | nfet_01v8 | p band (VSS) | L LB VSS | 0.9 x 2 / 0.15 | inverter LB -> L |
| XMLIP | pfet_01v8_hvt | VDD well | L LB VDD | 0.42 / 0.15 | inverter LB -> L |
| XMHP | pfet_01v8_lvt | VDD well | H HD VDD | 0.84 / 0.35 | H pull-up (HD) |
| XMHN1 | nfet_01v8 | p band (VSS) | H HD X2 | 0.42 / 0.5 | H pull-down stack (HD) |
| XMHN2 | nfet_01v8 | p band (VSS) | X2 HB VSS | 0.42 / 0.15 | H pull-down stack (HB), cut in state +1 |
| XMHKN | nfet_01v8 | p band (VSS) | K2 HD VMID | 0.9 x 3 / 0.15 | H kick to VMID (HD) |
| XMHKP | pfet_01v8_lvt | VDD well | H Y K2 | 1 / 0.35 | H kick switch (Y) |
| XMHIN | nfet_01v8 | p band (VSS) | HB H VSS | 0.42 / 1 | inverter H -> HB |
| XMHIP | pfet_01v8_lvt | VDD well | HB H VDD | 0.84 / 0.35 | inverter H -> HB |
| XMHC | nfet_01v8 | p band (VSS) | H LD VSS | 0.42 / 0.15 | H clear in state T (LD) |
| XMPU | pfet_01v8_hvt | VDD well | Y LB VDD | 0.85 x 2 / 0.15 | Y pull-up for A = T (LB) |
| XMND | nfet_01v8 | p band (VSS) | Y H VSS | 0.84 / 0.15 | Y pull-down for A = +1 (H) |
| XMRP1 | pfet_01v8_hvt | VDD well | X3 L VDD | 0.42 / 0.35 | NOR series pull-up (L), rise filter |
| XMRP2 | pfet_01v8_hvt | VDD well | E H X3 | 0.42 / 0.35 | NOR series pull-up (H), rise filter |
| XMRN1 | nfet_01v8 | p band (VSS) | E LD VSS | 0.9 x 2 / 0.15 | E pull-down (LD) |
| XMRN2 | nfet_01v8 | p band (VSS) | E H VSS | 0.42 / 0.15 | E pull-down (H) |
| XMEN | nfet_01v8 | p band (VSS) | EB E VSS | 0.42 / 0.15 | inverter E -> EB (weak fall) |
| XMEP | pfet_01v8_hvt | VDD well | EB E VDD | 0.84 / 0.15 | inverter E -> EB |
| XMTN | nfet_01v8 | p band (VSS) | Y E VMID | 0.9 / 0.15 | VMID gate (E) |
| XMTP | pfet_01v8_lvt | VDD well | Y EB VMID | 0.85 x 2 / 0.35 | VMID gate (EB) |

### nti: negative ternary inverter (2 devices)

A skewed inverter: a wide nFET against a weak long HVT pFET, so T -> +1 and 0, +1 -> T; it
switches at 0.519 / 0.649 V at tt. The pull-up is weak by design (it sets the switching
point), so the output rise is slow: 1971 ps at tt for input 0 -> T. State 0 draws
22.93 nW at tt (the pFET at Vsg = VMID).

| device | model | body | D G S | W (um) x fingers / L (um) | role |
|---|---|---|---|---|---|
| XMN | nfet_01v8 | p band (VSS) | Y A VSS | 0.9 x 3 / 0.15 | pull-down (wide) |
| XMP | pfet_01v8_hvt | VDD well | Y A VDD | 0.42 / 1 | weak pull-up (long L) |

### pti: positive ternary inverter (2 devices)

A skewed inverter: a wide LVT pFET against a narrow long nFET, so T, 0 -> +1 and +1 -> T; it
switches at 1.209 / 1.514 V at tt. In state 0 the nFET conducts with Vgs = VMID: a crowbar of
5185.23 nW at tt. A two-device PTI cannot avoid it; a sub-rail PTI would be the high half of
`sti_subrail` (detector and shifter).

| device | model | body | D G S | W (um) x fingers / L (um) | role |
|---|---|---|---|---|---|
| XMN | nfet_01v8 | p band (VSS) | Y A VSS | 0.42 / 2 | weak pull-down (long L) |
| XMP | pfet_01v8_lvt | VDD well | Y A VDD | 0.85 x 4 / 0.35 | pull-up (wide LVT) |

### ls_lo2full: [VSS, VMID] to full swing, non-inverting (7 devices)

The low-side shifter of `sti_subrail` as a cell of its own, with the output inverter as Y: MN
pulls LB low when A = VMID; MP1/MP2 (gates A, Y) restore LB to VDD and are cut by Y while A is
high; the kick MKP (VMID well) + MKN (gate Y) lifts LB to VMID when A falls. MP1 is long to pull
the upward switching point down. Switching points at tt: 0.601 / 0.610 V (up),
0.570 / 0.579 V (down); static power 0.00 / 8.41 nW with A low / high at tt.

| device | model | body | D G S | W (um) x fingers / L (um) | role |
|---|---|---|---|---|---|
| XMN | nfet_01v8 | p band (VSS) | LB A VSS | 0.9 x 2 / 0.15 | LB pull-down (A) |
| XMP1 | pfet_01v8_hvt | VDD well | X1 A VDD | 0.42 / 1 | LB pull-up stack (A) |
| XMP2 | pfet_01v8_lvt | VDD well | LB Y X1 | 0.84 x 2 / 0.35 | LB pull-up stack (Y), cut while A is high |
| XMKP | pfet_01v8_lvt | VMID well | K1 A VMID | 0.42 / 0.35 | LB kick from VMID (A), VMID well |
| XMKN | nfet_01v8 | p band (VSS) | LB Y K1 | 0.42 / 0.15 | LB kick switch (Y) |
| XMIN | nfet_01v8 | p band (VSS) | Y LB VSS | 0.9 x 2 / 0.15 | output inverter LB -> Y |
| XMIP | pfet_01v8_hvt | VDD well | Y LB VDD | 0.42 / 0.15 | output inverter LB -> Y |

### ls_hi2full: [VMID, VDD] to full swing, non-inverting (7 devices)

The high-side shifter of `sti_subrail`, with the output inverter as Y: MP (LVT) pulls H up when
A is at VMID; MN1/MN2 (gates A, Y) hold H low and are cut by Y while A is at VMID; the kick MKN
(source VMID, 5 fingers) + MKP (gate Y) pulls H to VMID when A rises. The upward switching
point, 1.546 / 1.577 V at tt and 1.395 / 1.424 V at ss, is set by the body-effect-limited
kick and gives the smallest margin of the shifters: 12.39 % of VDD at tt, 11.00 % at ss.

| device | model | body | D G S | W (um) x fingers / L (um) | role |
|---|---|---|---|---|---|
| XMP | pfet_01v8_lvt | VDD well | H A VDD | 0.85 x 2 / 0.35 | H pull-up (A) |
| XMN1 | nfet_01v8 | p band (VSS) | H A X2 | 0.42 / 1 | H pull-down stack (A) |
| XMN2 | nfet_01v8 | p band (VSS) | X2 Y VSS | 0.42 / 0.15 | H pull-down stack (Y), cut while A is at VMID |
| XMKN | nfet_01v8 | p band (VSS) | K2 A VMID | 0.9 x 5 / 0.15 | H kick to VMID (A) |
| XMKP | pfet_01v8_lvt | VDD well | H Y K2 | 1 / 0.35 | H kick switch (Y) |
| XMIN | nfet_01v8 | p band (VSS) | Y H VSS | 0.42 / 2 | output inverter H -> Y |
| XMIP | pfet_01v8_lvt | VDD well | Y H VDD | 1 / 0.35 | output inverter H -> Y |

### ls_dcvs: DCVS, [VSS, VMID] complementary inputs to full swing (4 devices)

MN1 (gate A) and MN2 (gate B = not A), 6 and 6 fingers, against cross-coupled long HVT
loads.
A minimum DCVS does not switch from a VMID-high input: the input pair must overpower a fully-on
load with only VMID of gate drive, so the pair is wide and the loads long. The noise margins are
for a complementary sweep (A rises while B falls). The output rise, through a weak load, is slow:
2835 ps at tt and 4749 ps at ss, against 156 ps for the fall at tt. Static power is leakage
only (0.00 nW at tt).

| device | model | body | D G S | W (um) x fingers / L (um) | role |
|---|---|---|---|---|---|
| XMN1 | nfet_01v8 | p band (VSS) | X A VSS | 0.9 x 6 / 0.15 | input pair (A) |
| XMN2 | nfet_01v8 | p band (VSS) | Y B VSS | 0.9 x 6 / 0.15 | input pair (B) |
| XMP1 | pfet_01v8_hvt | VDD well | X Y VDD | 0.42 / 1 | cross-coupled load (gate Y) |
| XMP2 | pfet_01v8_hvt | VDD well | Y X VDD | 0.42 / 1 | cross-coupled load (gate X) |

### tclamp0: ternary clamp-to-0 (6 devices), pins A, EN, Y; EN = 1 isolates

EN = 0: the pass gate MPN/MPP connects A to Y; all three levels pass, and Y follows A within
0.00 mV at tt and 0.02 mV at ss over the whole A range. EN = 1: the pass gate opens and the
clamp gate MCN/MCP ties Y to VMID, the Kleene "unknown -> 0" safe value; isolated, Y stays
within 0.03 mV (tt) and 0.21 mV (ss) of VMID. ENB is made inside (MIN/MIP), so one enable
pin is needed. Both pFETs of the gates are LVT so that VMID passes with VMID of gate drive. The
cell is a pass structure, not a restoring gate: while passing, Y is driven from A's driver
through the pass gate, so its A -> Y delays (the slowest 73 ps (input +1->0) at tt, from an ideal
source) add to the driver's own delay into the extra load. With A = +1 the cell draws
1.50 nW at tt, delivered by A into VMID. The EN -> Y arcs are characterized in the Liberty
(`lib/`), not by this bench.

| device | model | body | D G S | W (um) x fingers / L (um) | role |
|---|---|---|---|---|---|
| XMIN | nfet_01v8 | p band (VSS) | ENB EN VSS | 0.42 / 0.15 | inverter EN -> ENB |
| XMIP | pfet_01v8_hvt | VDD well | ENB EN VDD | 0.84 / 0.15 | inverter EN -> ENB |
| XMPN | nfet_01v8 | p band (VSS) | Y ENB A | 0.9 x 2 / 0.15 | pass gate A -> Y (ENB) |
| XMPP | pfet_01v8_lvt | VDD well | Y EN A | 1 x 2 / 0.35 | pass gate A -> Y (EN) |
| XMCN | nfet_01v8 | p band (VSS) | Y EN VMID | 0.9 / 0.15 | clamp gate VMID -> Y (EN) |
| XMCP | pfet_01v8_lvt | VDD well | Y ENB VMID | 1 / 0.35 | clamp gate VMID -> Y (ENB) |

## Layouts

General: every VMID-well device is a pFET with body VMID and all its terminals within
[VSS, VMID]; every pFET whose drain can reach VDD is in the VDD well (the transmission-gate pFETs
XMTP, XMPT, XMPP, XMCP have a VMID terminal but sit in the VDD well, body VDD, as in `tiemid`).
The device tables above give each device's body; LVS holds the layout to them.

`sti_subrail` is the only large cell: 25 nFET fingers, 19 in the VDD band and
3 in the VMID band, so the n band sets the width, 48 sites. Its spec in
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
width, 29 sites. Shifters: `ls_lo2full` needs the VMID well for MKP only and a K1 route from the
VMID band to MKN in the n band; `ls_hi2full` has its VMID-source kick (MKN, 5 fingers) next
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
