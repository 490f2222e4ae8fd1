# Ternary cells: schematic design note

This note covers the hand-written schematics (`src/evtrit/cells/cdl/*.cdl`) of the ternary
cells `sti`, `sti_subrail`, `nti`, `pti`, the level shifters `ls_lo2full`, `ls_hi2full` and
`ls_dcvs`, and the isolation cell `tclamp0`. **Every number here is a schematic number**
(ngspice on the CDL, no layout, no parasitics). The layouts do not exist yet; a
post-layout run will be slower, mainly on the high-impedance sub-rail nodes (see
"Layout hints").

## Set-up

* ngspice 45, `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt|ss`,
  `.option method=gear reltol=1e-4 gmin=1e-15` in every bench (DC, power and timing).
* Corners: **tt** = tt models, 25 C, VDD 1.80 V; **ss** = ss models, 100 C, VDD 1.60 V.
  VMID = VDD/2 from an ideal source; VSS = 0.
* Input drive: ideal source, 50 ps ramps; load 15 fF on Y for timing, no load for DC and
  static power.
* Devices: `sky130_fd_pr__nfet_01v8` (body VSS), `sky130_fd_pr__pfet_01v8_hvt` and
  `sky130_fd_pr__pfet_01v8_lvt` (body VDD in the VDD n-well, body VMID in the isolated VMID
  n-well). Every finger is W >= 0.42 um; nFET fingers <= 0.9 um, VDD-well pFET fingers
  <= 1.7 um, VMID-well pFET fingers <= 1.03 um (all VMID-well devices are 0.42 um). LVT L >= 0.35.
* Every (model, W, L) that appears in a CDL was simulated at tt and at ss (the benches below
  run each cell at both corners). Sizes used: nfet L 0.15/0.5/1/2; hvt L 0.15/0.35/1;
  lvt L 0.35/1. **hvt at W = 0.42 with L = 0.5 or L = 0.6 aborts ngspice at ss** (BSIM4
  "Pclm is not positive"; 0.6 is a new data point next to the field note's 0.5): keep hvt L
  at 0.15, 0.35 or >= 1.0.
* Benches (scratch, not in the repo): `/work/scratch/ternary/{bench,char,char_ls,char_tc,ring,extra}.py`.

## Definitions

* **Noise margin, STI** (`sti`, `sti_subrail`): DC sweep of A from VSS to VDD (1 mV steps, up
  and down, the worse of the two is what counts). Plateaus VOH = Y(A=VSS), VOM = Y(A=VMID),
  VOL = Y(A=VDD); the four unity-gain points VIL1 < VIH1 < VIL2 < VIH2 are where dY/dA = -1.
  NM_T = VIL1 - VOL, NM_0 = min(VOM - VIH1, VIL2 - VOM), NM_+1 = VOH - VIH2, i.e. the input
  noise a state driven by an identical cell tolerates before the receiver leaves its plateau.
  Mark: every NM >= 10 % of VDD.
* **Noise margin, NTI / PTI**: two plateaus and two unity-gain points VIL < VIH (dY/dA = -1),
  input levels VSS / VMID / VDD. NTI: NM_T = VIL - VSS, NM_0 = VMID - VIH (input +1 gives the
  same output as 0, so it has no boundary of its own). PTI: NM_0 = VIL - VMID,
  NM_+1 = VDD - VIH.
* **Noise margin, shifters**: dY/dA = +1 points over the sub-rail input range; NM_low = VIL -
  (low input level), NM_high = (high input level) - VIH. The shifters have hysteresis, so the
  up and down sweeps are both reported.
* **State-0 offset**: |Y - VMID| with A = VMID, no load (mark 9.51 mV).
* **Static power**: P = -VDD*I(VDD) - VMID*I(VMID), averaged over the last 5 ns of a 20 ns
  hold of each state (transient, gear), cross-checked with `.op` for `sti_subrail`. A negative
  P_VMID means current flows *into* the VMID source (leakage from VDD through the output to
  VMID); tables give the signed sum and abs(P_VDD) + abs(P_VMID) (the project bench's
  convention); the summary uses the latter.
* **t_pd**: input crossing the midpoint of its two levels to output crossing the midpoint of
  its two levels. **Mid-band time** (`1 -> T`, output T -> +1): time Y spends between 0.65 V and
  1.15 V, linear interpolation, 2 ps maximum step; at ss also the band scaled to VDD
  (0.578-1.022 V).

## Summary against the marks (schematic)

| cell | T | NM min tt / ss (% VDD) | state-0 offset | static power tt (worst state) | other marks |
|---|---|---|---|---|---|
| `sti` | 20 | 16.9 / 16.6 | < 1 uV | 5.25 uW in state 0 (baseline, expected) | ring of 5 quenches to 0.900 V at tt (oscillates at ss) |
| `sti_subrail` | 30 | 17.2 / 17.2 | < 1 uV | 22.5 nW (T); 5.0 nW in state 0 | ring of 5 oscillates rail to rail at tt and ss; 1 -> T mid-band 77 ps tt |
| `nti` | 2 | 13.9 / 13.8 | n/a | 22.9 nW (state 0) | |
| `pti` | 2 | 16.4 / 14.5 | n/a | 5.22 uW (state 0, crowbar) | output in state 0 is 11 mV below VDD (tt) |
| `ls_lo2full` | 7 | 16.1 / 15.8 | n/a | 3.2 nW | full swing: 0 mV / 0 mV from the rails |
| `ls_hi2full` | 7 | 12.5 / 11.0 | n/a | 11.0 nW | full swing: 0.06 mV (tt), 0.35 mV (ss) |
| `ls_dcvs` | 4 | 13.4 / 11.7 | n/a | 0.003 nW | full swing: < 1 uV |
| `tclamp0` | 6 | pass gate (no NM) | < 1 uV passing and isolated | 6.0 nW from A's driver, 3.0 nW of it into VMID (isolated, A = +1) | isolated Y within 0.03 mV (tt) / 0.21 mV (ss) of VMID for every A |

All pass marks (spec, Pass marks) are met at tt and ss. The one change from the paper's topology is the transistor
count of `sti_subrail`: **30** instead of about 29 (one added device, `XMHC`, see below).
Shifter noise margins above are in % of VDD; as a fraction of the 0.9 V (0.8 V) input swing
they are about twice as large.

## Cells

### sti — 20T baseline STI

Topology: an NTI (wide nFET against a weak long-L HVT pFET, trip point about 0.59 V) and a PTI
(wide LVT pFET against a narrow 2 um-long nFET, trip point about 1.33 V) both see A. Both are
restored by an inverter (N -> NB, P -> PB). NB drives the rail pull-up, PB the rail
pull-down; E = NOR(N, PB) and EB = NAND(NB, P) drive the VMID transmission gate. With A at VMID
the NTI pFET and the PTI nFET both conduct: the baseline's state-0 crowbar (5.2 uW at tt,
the paper's 20T baseline: 14.6 uW). Nothing filters the VMID enable, and a 5-stage ring of
these cells quenches to the all-0 state at tt (n0 = 0.900 V flat over 200 ns), as in the
paper; at ss it happens to oscillate (112 MHz).

Devices (schematic sizes):

| device | type | well / body | D G S | W x m / L (um) | role |
|---|---|---|---|---|---|
| XMN1 | nfet | p band (VSS) | N A VSS | 0.9 x 3 / 0.15 | NTI pull-down (A) |
| XMP1 | pfet hvt | VDD well | N A VDD | 0.42 / 1 | NTI weak pull-up (A) |
| XMN2 | nfet | p band (VSS) | P A VSS | 0.42 / 2 | PTI weak pull-down (A) |
| XMP2 | pfet lvt | VDD well | P A VDD | 1.7 x 2 / 0.35 | PTI pull-up (A) |
| XMN3 | nfet | p band (VSS) | NB N VSS | 0.84 / 0.15 | inverter N->NB |
| XMP3 | pfet hvt | VDD well | NB N VDD | 0.42 / 0.15 | inverter N->NB |
| XMN4 | nfet | p band (VSS) | PB P VSS | 0.42 / 0.15 | inverter P->PB |
| XMP4 | pfet hvt | VDD well | PB P VDD | 0.84 / 0.15 | inverter P->PB |
| XMN5A | nfet | p band (VSS) | E N VSS | 0.42 / 0.15 | NOR2(N,PB) -> E |
| XMN5B | nfet | p band (VSS) | E PB VSS | 0.42 / 0.15 | NOR2(N,PB) -> E |
| XMP5A | pfet hvt | VDD well | X5 N VDD | 0.42 / 0.15 | NOR2 series pull-up |
| XMP5B | pfet hvt | VDD well | E PB X5 | 0.42 / 0.15 | NOR2 series pull-up |
| XMN6A | nfet | p band (VSS) | X6 NB VSS | 0.84 / 0.15 | NAND2(NB,P) -> EB |
| XMN6B | nfet | p band (VSS) | EB P X6 | 0.84 / 0.15 | NAND2(NB,P) -> EB |
| XMP6A | pfet hvt | VDD well | EB NB VDD | 0.84 / 0.15 | NAND2 pull-up |
| XMP6B | pfet hvt | VDD well | EB P VDD | 0.84 / 0.15 | NAND2 pull-up |
| XMPU | pfet hvt | VDD well | Y NB VDD | 1.7 / 0.15 | Y pull-up for A=T |
| XMND | nfet | p band (VSS) | Y PB VSS | 0.84 / 0.15 | Y pull-down for A=+1 |
| XMNT | nfet | p band (VSS) | Y E VMID | 0.9 / 0.15 | VMID gate (E) |
| XMPT | pfet hvt | VDD well | Y EB VMID | 1.7 / 0.15 | VMID gate (EB) |

Measured (schematic):

| corner (sweep) | NM_T | NM_0 | NM_+1 | min NM (% VDD) | unity points VIL1/VIH1/VIL2/VIH2 (V) | Y at A = 0 / VMID / VDD (V) | state-0 offset abs(Y - VMID) |
|---|---|---|---|---|---|---|---|
| tt (up) | 593 mV | 304 mV | 470 mV | 16.9 % | 0.593/0.596/1.326/1.330 | 1.8000/0.9000/0.0000 | 0.00 uV |
| tt (down) | 593 mV | 304 mV | 470 mV | 16.9 % | 0.593/0.596/1.326/1.330 | 1.8000/0.9000/0.0000 | 0.00 uV |
| ss (up) | 530 mV | 266 mV | 389 mV | 16.6 % | 0.530/0.534/1.208/1.211 | 1.6000/0.8000/0.0000 | 0.04 uV |
| ss (down) | 530 mV | 266 mV | 389 mV | 16.6 % | 0.530/0.534/1.208/1.211 | 1.6000/0.8000/0.0000 | 0.04 uV |

| corner | state | P_VDD (nW) | P_VMID (nW) | P_VDD+P_VMID (nW) | abs(P_VDD)+abs(P_VMID) (nW) | Y (V) |
|---|---|---|---|---|---|---|
| tt | T | 0.01 | -0.00 | 0.01 | 0.01 | 1.8000 |
| tt | 0 | 5246.66 | 0.00 | 5246.66 | 5246.66 | 0.9000 |
| tt | +1 | 22.09 | 0.00 | 22.09 | 22.09 | 0.0000 |
| ss | T | 0.03 | -0.00 | 0.03 | 0.03 | 1.6000 |
| ss | 0 | 2100.57 | 0.00 | 2100.57 | 2100.57 | 0.8000 |
| ss | +1 | 66.88 | 0.00 | 66.88 | 66.88 | 0.0000 |

| corner | input arc | output | t_pd (ps) | 10-90 % (ps) | settles to | extra |
|---|---|---|---|---|---|---|
| tt | T->0 | +1->0 | 317 | 615 | 0 |  |
| tt | 0->+1 | 0->T | 401 | 75 | T |  |
| tt | +1->0 | T->0 | 275 | 191 | 0 |  |
| tt | 0->T | 0->+1 | 669 | 125 | +1 |  |
| tt | T->+1 | +1->T | 367 | 218 | T |  |
| tt | +1->T | T->+1 | 617 | 566 | +1 | 0.65-1.15 V band 417.7 ps |
| ss | T->0 | +1->0 | 587 | 1400 | 0 |  |
| ss | 0->+1 | 0->T | 710 | 118 | T |  |
| ss | +1->0 | T->0 | 442 | 448 | 0 |  |
| ss | 0->T | 0->+1 | 1109 | 172 | +1 |  |
| ss | T->+1 | +1->T | 634 | 397 | T |  |
| ss | +1->T | T->+1 | 1059 | 951 | +1 | 0.65-1.15 V band 667.5 ps (scaled band 713.5 ps) |

### sti_subrail — sub-rail zero-crowbar STI (30T)

Topology (after the paper's q27_STI_HF, every device re-sized):

1. **Split detectors.** Low detector MDLN/MDLP on [VSS, VMID] (MDLP: LVT in the isolated VMID
   n-well): LD = VMID iff A = T, trip point 0.28 VDD (0.50 V tt, 0.44 V ss). High detector MDHN
   (source VMID)/MDHP on [VMID, VDD] with the **parallel LVT helper MDHH** (0.42/1.0 x 2):
   HD = VMID iff A = +1, trip point 0.82 VDD (1.47 V tt, 1.31 V ss). With A = VMID the low pFET
   and the high nFET both have Vgs = 0: no detector current in state 0.
2. **Feed-forward shifters without a cross-coupled pair.** LD -> LB/L and HD -> H/HB. Each is a
   ratio-free half-latch: a strong input device (MLN, Vgs = VMID; MHP, LVT, Vsg = VMID), a
   two-device stack to the other rail that is cut by the shifter's own output inverter in the
   state where the input device is on (MLP1/MLP2, MHN1/MHN2), and a **sub-rail kick** from VMID
   (MLKP in the VMID well + MLKN; MHKN + MHKP) that moves the node to VMID when the detector
   releases it, so that the output inverter (trip point below / above VMID) turns over. The
   kick switches are gated by the cell output Y, which keeps them fully on until Y has left its
   old rail and cuts them in every steady state. Unlike the paper's ratioed shifters (which
   burn uW in the rail states), **no path joins two supplies in any steady state**: static
   power is leakage in all three states (5-23 nW tt). `.op` from power-up converges to the
   right state at both corners (no latch to resolve).
3. **Rail drivers** MPU (gate LB) and MND (gate H), driven directly by the shifted detector
   outputs.
4. **NOR2 + asymmetric rise filter -> VMID gate.** E = high iff A = 0: series pull-up MRP1/MRP2
   (gates L, H; L = 0.35, weak: slow rise) against fast pull-downs MRN1 (gate LD) and MRN2 (gate
   H), then the inverter MEN/MEP (weak fall of EB). MRN1 is driven by LD rather than L: when A
   falls from +1 to T, H falls (kick) before L rises (LD is slow), and without this the VMID gate
   would fire in the middle of the +1 -> T edge (in the variants with MRN1 on L, or with a
   minimum-length NOR pull-up, E rose for about 0.6 ns mid-edge, Y paused near VMID and the
   mid-band time was 250-350 ps instead of 77 ps). MTN/MTP (MTP LVT) tie Y to VMID.
5. **XMHC** (the 30th device, nFET gate LD, H -> VSS) clears H whenever A = T. At cold corners
   the body-effect-limited kick MHKN (source VMID, Vsb = VMID) can stall before H has crossed the
   HB trip point; in the +1 -> T direction the Y-gated kick is cut as soon as Y rises, so without
   MHC H could stay at about 1.2 V with Y stuck near VMID (seen at ss/-40 C/1.62 V). MHC removes
   that case; it costs 1 device and about 0.1 ns on the 0 -> T and +1 -> T arcs at tt (it
   loads LD).

Devices (schematic sizes):

| device | type | well / body | D G S | W x m / L (um) | role |
|---|---|---|---|---|---|
| XMDLN | nfet | p band (VSS) | LD A VSS | 0.9 x 3 / 0.15 | low detector pull-down |
| XMDLP | pfet lvt | VMID well | LD A VMID | 0.42 x 2 / 1 | low detector pull-up (VMID well) |
| XMDHN | nfet | p band (VSS) | HD A VMID | 0.9 x 4 / 0.15 | high detector pull-down to VMID |
| XMDHP | pfet hvt | VDD well | HD A VDD | 0.42 x 3 / 0.15 | high detector pull-up |
| XMDHH | pfet lvt | VDD well | HD A VDD | 0.42 x 2 / 1 | LVT helper, parallel to MDHP |
| XMLN | nfet | p band (VSS) | LB LD VSS | 0.9 x 2 / 0.15 | LB pull-down (LD) |
| XMLP1 | pfet hvt | VDD well | X1 LD VDD | 0.42 / 0.15 | LB pull-up stack (LD) |
| XMLP2 | pfet lvt | VDD well | LB L X1 | 0.84 x 2 / 0.35 | LB pull-up stack (L), cut in state T |
| XMLKP | pfet lvt | VMID well | K1 LD VMID | 0.42 / 0.35 | LB kick from VMID (LD), VMID well |
| XMLKN | nfet | p band (VSS) | LB Y K1 | 0.42 / 0.15 | LB kick switch (Y) |
| XMLIN | nfet | p band (VSS) | L LB VSS | 0.9 x 2 / 0.15 | inverter LB->L |
| XMLIP | pfet hvt | VDD well | L LB VDD | 0.42 / 0.15 | inverter LB->L |
| XMHP | pfet lvt | VDD well | H HD VDD | 0.84 / 0.35 | H pull-up (HD) |
| XMHN1 | nfet | p band (VSS) | H HD X2 | 0.42 / 0.5 | H pull-down stack (HD) |
| XMHN2 | nfet | p band (VSS) | X2 HB VSS | 0.42 / 0.15 | H pull-down stack (HB), cut in state +1 |
| XMHKN | nfet | p band (VSS) | K2 HD VMID | 0.9 x 3 / 0.15 | H kick to VMID (HD) |
| XMHKP | pfet lvt | VDD well | H Y K2 | 1 / 0.35 | H kick switch (Y) |
| XMHIN | nfet | p band (VSS) | HB H VSS | 0.42 / 1 | inverter H->HB |
| XMHIP | pfet lvt | VDD well | HB H VDD | 0.84 / 0.35 | inverter H->HB |
| XMHC | nfet | p band (VSS) | H LD VSS | 0.42 / 0.15 | H clear in state T (LD) |
| XMPU | pfet hvt | VDD well | Y LB VDD | 1.7 / 0.15 | Y pull-up for A=T (LB) |
| XMND | nfet | p band (VSS) | Y H VSS | 0.84 / 0.15 | Y pull-down for A=+1 (H) |
| XMRP1 | pfet hvt | VDD well | X3 L VDD | 0.42 / 0.35 | NOR series pull-up (L), rise filter |
| XMRP2 | pfet hvt | VDD well | E H X3 | 0.42 / 0.35 | NOR series pull-up (H), rise filter |
| XMRN1 | nfet | p band (VSS) | E LD VSS | 0.9 x 2 / 0.15 | E pull-down (LD) |
| XMRN2 | nfet | p band (VSS) | E H VSS | 0.42 / 0.15 | E pull-down (H) |
| XMEN | nfet | p band (VSS) | EB E VSS | 0.42 / 0.15 | inverter E->EB (weak fall) |
| XMEP | pfet hvt | VDD well | EB E VDD | 0.84 / 0.15 | inverter E->EB |
| XMTN | nfet | p band (VSS) | Y E VMID | 0.9 / 0.15 | VMID gate (E) |
| XMTP | pfet lvt | VDD well | Y EB VMID | 1.7 / 0.35 | VMID gate (EB) |

Measured (schematic):

| corner (sweep) | NM_T | NM_0 | NM_+1 | min NM (% VDD) | unity points VIL1/VIH1/VIL2/VIH2 (V) | Y at A = 0 / VMID / VDD (V) | state-0 offset abs(Y - VMID) |
|---|---|---|---|---|---|---|---|
| tt (up) | 492 mV | 405 mV | 310 mV | 17.2 % | 0.492/0.495/1.487/1.490 | 1.8000/0.9000/0.0000 | 0.00 uV |
| tt (down) | 486 mV | 410 mV | 338 mV | 18.8 % | 0.486/0.490/1.459/1.462 | 1.8000/0.9000/0.0000 | 0.00 uV |
| ss (up) | 433 mV | 364 mV | 276 mV | 17.2 % | 0.433/0.436/1.321/1.324 | 1.6000/0.8000/0.0000 | 0.01 uV |
| ss (down) | 427 mV | 369 mV | 299 mV | 18.7 % | 0.427/0.431/1.298/1.301 | 1.6000/0.8000/0.0000 | 0.01 uV |

| corner | state | P_VDD (nW) | P_VMID (nW) | P_VDD+P_VMID (nW) | abs(P_VDD)+abs(P_VMID) (nW) | Y (V) |
|---|---|---|---|---|---|---|
| tt | T | 20.98 | -1.51 | 19.47 | 22.49 | 1.8000 |
| tt | 0 | 5.03 | 0.01 | 5.04 | 5.04 | 0.9000 |
| tt | +1 | 8.23 | -0.93 | 7.30 | 9.16 | 0.0000 |
| ss | T | 58.44 | -7.26 | 51.18 | 65.70 | 1.6000 |
| ss | 0 | 13.95 | 0.12 | 14.07 | 14.07 | 0.8000 |
| ss | +1 | 18.23 | -1.22 | 17.00 | 19.45 | 0.0000 |

| corner | input arc | output | t_pd (ps) | 10-90 % (ps) | settles to | extra |
|---|---|---|---|---|---|---|
| tt | T->0 | +1->0 | 1504 | 264 | 0 |  |
| tt | 0->+1 | 0->T | 834 | 257 | T |  |
| tt | +1->0 | T->0 | 2718 | 368 | 0 |  |
| tt | 0->T | 0->+1 | 2171 | 293 | +1 |  |
| tt | T->+1 | +1->T | 897 | 309 | T |  |
| tt | +1->T | T->+1 | 2146 | 282 | +1 | 0.65-1.15 V band 77.0 ps |
| ss | T->0 | +1->0 | 2663 | 412 | 0 |  |
| ss | 0->+1 | 0->T | 1898 | 378 | T |  |
| ss | +1->0 | T->0 | 5901 | 625 | 0 |  |
| ss | 0->T | 0->+1 | 3791 | 451 | +1 |  |
| ss | T->+1 | +1->T | 2142 | 380 | T |  |
| ss | +1->T | T->+1 | 3851 | 436 | +1 | 0.65-1.15 V band 132.6 ps (scaled band 119.2 ps) |

Ring of 5 (`ring.py`, no extra load, kicked once): rail to rail at tt (60.4 MHz, n0 from
-0.03 to 1.81 V, 1 % of the time in the 0 window) and ss (31.8 MHz). Input capacitance
(effective, full swing, 15 fF load): 16.5 fF.

Beyond the CI corners (informative, `extra.py`, 20 ns holds): NM >= 16 % at ff, sf,
tt/-40, ss/-40, sf/-40, ff/125/1.98 V, 11.4 % at fs/25 C and **9.8 % at fs/-40 C/1.62 V**
(NM_+1: the LVT-helped high detector trips high when pFETs are slow and nFETs fast). Static
power is leakage only but grows with fast corners and heat: 0.09-0.95 uW at ff and fs (25 C),
1.8-5.6 uW at ff/125 C/1.98 V. At -40 C /
1.62 V all arcs complete but +1 -> 0 takes 21-32 ns (ss, fs, sf): the kick to VMID has about
zero overdrive there (nFET with Vsb = VMID). This is the planar limitation the paper also
reports (18.9 ns PEX at sf/-40 C) and the reason for its triple-well variant.

### nti — negative ternary inverter (2T)

A skewed inverter: MN 0.9 x 3 against MP (HVT 0.42/1.0). Trip point 0.58 V (tt), so T -> +1
and 0, +1 -> T. The pull-up is weak by design (it sets the trip point), so the output rise is
slow at 15 fF (1.7 ns tt). State 0 draws 23 nW (MP at Vsg = VMID).

Devices (schematic sizes):

| device | type | well / body | D G S | W x m / L (um) | role |
|---|---|---|---|---|---|
| XMN | nfet | p band (VSS) | Y A VSS | 0.9 x 3 / 0.15 | pull-down (wide) |
| XMP | pfet hvt | VDD well | Y A VDD | 0.42 / 1 | weak pull-up (long L) |

Measured (schematic):

| corner (sweep) | NM_T | NM_0 | NM_+1 | min NM (% VDD) | unity points VIL/VIH (V) | Y at A = 0 / VMID / VDD (V) | state-0 offset abs(Y - VMID) |
|---|---|---|---|---|---|---|---|
| tt (up) | 519 mV | 251 mV | n/a | 13.9 % | 0.519/0.649 | 1.8000/0.0000/0.0000 | - |
| tt (down) | 519 mV | 251 mV | n/a | 13.9 % | 0.519/0.649 | 1.8000/0.0000/0.0000 | - |
| ss (up) | 464 mV | 220 mV | n/a | 13.8 % | 0.464/0.580 | 1.6000/0.0000/0.0000 | - |
| ss (down) | 464 mV | 220 mV | n/a | 13.8 % | 0.464/0.580 | 1.6000/0.0000/0.0000 | - |

| corner | state | P_VDD (nW) | P_VMID (nW) | P_VDD+P_VMID (nW) | abs(P_VDD)+abs(P_VMID) (nW) | Y (V) |
|---|---|---|---|---|---|---|
| tt | T | 0.00 | -0.00 | 0.00 | 0.00 | 1.8000 |
| tt | 0 | 22.93 | -0.00 | 22.93 | 22.93 | 0.0000 |
| tt | +1 | 0.00 | -0.00 | 0.00 | 0.00 | 0.0000 |
| ss | T | 0.01 | -0.00 | 0.01 | 0.01 | 1.6000 |
| ss | 0 | 15.85 | -0.00 | 15.85 | 15.85 | 0.0000 |
| ss | +1 | 0.00 | -0.00 | 0.00 | 0.00 | 0.0000 |

| corner | input arc | output | t_pd (ps) | 10-90 % (ps) | settles to | extra |
|---|---|---|---|---|---|---|
| tt | T->0 | +1->T | 172 | 276 | T |  |
| tt | 0->T | T->+1 | 1743 | 2909 | +1 | 0.65-1.15 V band 881.9 ps |
| tt | T->+1 | +1->T | 26 | 26 | T |  |
| tt | +1->T | T->+1 | 1824 | 2909 | +1 | 0.65-1.15 V band 881.9 ps |
| ss | T->0 | +1->T | 448 | 774 | T |  |
| ss | 0->T | T->+1 | 2868 | 4756 | +1 | 0.65-1.15 V band 1675.7 ps (scaled band 1455.3 ps) |
| ss | T->+1 | +1->T | 35 | 36 | T |  |
| ss | +1->T | T->+1 | 3050 | 4756 | +1 | 0.65-1.15 V band 1675.7 ps (scaled band 1455.3 ps) |

### pti — positive ternary inverter (2T)

A skewed inverter: MP (LVT 1.7 x 2 / 0.35) against MN (0.42/2.0). Trip point 1.35 V (tt), so
T, 0 -> +1 and +1 -> T. In state 0 MN conducts with Vgs = VMID: 5.2 uW crowbar (tt), and the
output sits 11 mV (tt) / 7 mV (ss) below VDD, inside the +1 window. A 2T PTI cannot avoid
that crowbar; a sub-rail PTI would be the high half of `sti_subrail` (detector + shifter).

Devices (schematic sizes):

| device | type | well / body | D G S | W x m / L (um) | role |
|---|---|---|---|---|---|
| XMN | nfet | p band (VSS) | Y A VSS | 0.42 / 2 | weak pull-down (long L) |
| XMP | pfet lvt | VDD well | Y A VDD | 1.7 x 2 / 0.35 | pull-up (wide LVT) |

Measured (schematic):

| corner (sweep) | NM_T | NM_0 | NM_+1 | min NM (% VDD) | unity points VIL/VIH (V) | Y at A = 0 / VMID / VDD (V) | state-0 offset abs(Y - VMID) |
|---|---|---|---|---|---|---|---|
| tt (up) | n/a | 301 mV | 295 mV | 16.4 % | 1.201/1.505 | 1.8000/1.7891/0.0002 | - |
| tt (down) | n/a | 301 mV | 295 mV | 16.4 % | 1.201/1.505 | 1.8000/1.7891/0.0002 | - |
| ss (up) | n/a | 299 mV | 232 mV | 14.5 % | 1.099/1.368 | 1.6000/1.5927/0.0015 | - |
| ss (down) | n/a | 299 mV | 232 mV | 14.5 % | 1.099/1.368 | 1.6000/1.5927/0.0015 | - |

| corner | state | P_VDD (nW) | P_VMID (nW) | P_VDD+P_VMID (nW) | abs(P_VDD)+abs(P_VMID) (nW) | Y (V) |
|---|---|---|---|---|---|---|
| tt | T | 0.00 | -0.00 | 0.00 | 0.00 | 1.8000 |
| tt | 0 | 5223.72 | -0.00 | 5223.72 | 5223.72 | 1.7891 |
| tt | +1 | 22.08 | -0.00 | 22.08 | 22.08 | 0.0002 |
| ss | T | 0.00 | -0.00 | 0.00 | 0.00 | 1.6000 |
| ss | 0 | 2084.71 | -0.00 | 2084.71 | 2084.71 | 1.5927 |
| ss | +1 | 66.87 | -0.00 | 66.87 | 66.87 | 0.0015 |

| corner | input arc | output | t_pd (ps) | 10-90 % (ps) | settles to | extra |
|---|---|---|---|---|---|---|
| tt | 0->+1 | +1->T | 650 | 1166 | T |  |
| tt | +1->0 | T->+1 | 198 | 295 | +1 | 0.65-1.15 V band 90.8 ps |
| tt | T->+1 | +1->T | 775 | 1166 | T |  |
| tt | +1->T | T->+1 | 51 | 71 | +1 | 0.65-1.15 V band 18.4 ps |
| ss | 0->+1 | +1->T | 1215 | 2154 | T |  |
| ss | +1->0 | T->+1 | 278 | 423 | +1 | 0.65-1.15 V band 153.0 ps (scaled band 129.9 ps) |
| ss | T->+1 | +1->T | 1442 | 2154 | T |  |
| ss | +1->T | T->+1 | 67 | 99 | +1 | 0.65-1.15 V band 32.8 ps (scaled band 25.7 ps) |

### ls_lo2full — [VSS, VMID] -> full swing, **non-inverting** (7T)

The low-side shifter of `sti_subrail` as a stand-alone cell, with the output inverter as
Y: MN pulls LB low when A = VMID; MP1/MP2 (gates A, Y) restore LB to VDD and are cut by Y while
A is high; the kick MKP (VMID well) + MKN (gate Y) lifts LB to VMID when A falls. No static
current in either state (3 nW tt). MP1 is 1 um long to pull the upward trip point down to
0.61 V.

Devices (schematic sizes):

| device | type | well / body | D G S | W x m / L (um) | role |
|---|---|---|---|---|---|
| XMN | nfet | p band (VSS) | LB A VSS | 0.9 x 2 / 0.15 | LB pull-down (A) |
| XMP1 | pfet hvt | VDD well | X1 A VDD | 0.42 / 1 | LB pull-up stack (A) |
| XMP2 | pfet lvt | VDD well | LB Y X1 | 0.84 x 2 / 0.35 | LB pull-up stack (Y), cut while A high |
| XMKP | pfet lvt | VMID well | K1 A VMID | 0.42 / 0.35 | LB kick from VMID (A), VMID well |
| XMKN | nfet | p band (VSS) | LB Y K1 | 0.42 / 0.15 | LB kick switch (Y) |
| XMIN | nfet | p band (VSS) | Y LB VSS | 0.9 x 2 / 0.15 | output inverter LB->Y |
| XMIP | pfet hvt | VDD well | Y LB VDD | 0.42 / 0.15 | output inverter LB->Y |

Measured (schematic):

| corner | sweep | unity points (V) | NM input-low | NM input-high | Y at low input | Y at high input |
|---|---|---|---|---|---|---|
| tt | up | 0.601/0.610 | 601 mV | 290 mV | 0.000 mV | 1.8000 V |
| tt | down | 0.570/0.579 | 570 mV | 321 mV | 0.000 mV | 1.8000 V |
| ss | up | 0.541/0.548 | 541 mV | 252 mV | 0.000 mV | 1.6000 V |
| ss | down | 0.517/0.525 | 517 mV | 275 mV | 0.000 mV | 1.6000 V |

| corner | input | P_VDD (nW) | P_VMID (nW) | abs sum (nW) | t_pd (ps) | 10-90 % (ps) |
|---|---|---|---|---|---|---|
| tt | lo (output falls on entry) | 0.005 | 0.000 | 0.005 | 1133 | 615 |
| tt | hi (output rises on entry) | 1.629 | 1.542 | 3.171 | 586 | 649 |
| ss | lo (output falls on entry) | 0.009 | 0.000 | 0.009 | 2357 | 1208 |
| ss | hi (output rises on entry) | 1.066 | 2.396 | 3.462 | 1177 | 1024 |

### ls_hi2full — [VMID, VDD] -> full swing, **non-inverting** (7T)

The high-side shifter of `sti_subrail`, output inverter as Y: MP (LVT 1.7) pulls H up when A is
at VMID; MN1/MN2 (gates A, Y) hold H low and are cut by Y while A is at VMID; the kick MKN
(source VMID, 5 fingers) + MKP (gate Y) pulls H to VMID when A rises. No static current
(5-11 nW tt). The upward trip point (1.58 V tt, 1.42 V ss) is set by the body-effect-limited
kick and is the smallest margin of the shifters (11.0 % VDD at ss).

Devices (schematic sizes):

| device | type | well / body | D G S | W x m / L (um) | role |
|---|---|---|---|---|---|
| XMP | pfet lvt | VDD well | H A VDD | 1.7 / 0.35 | H pull-up (A) |
| XMN1 | nfet | p band (VSS) | H A X2 | 0.42 / 1 | H pull-down stack (A) |
| XMN2 | nfet | p band (VSS) | X2 Y VSS | 0.42 / 0.15 | H pull-down stack (Y), cut while A at VMID |
| XMKN | nfet | p band (VSS) | K2 A VMID | 0.9 x 5 / 0.15 | H kick to VMID (A) |
| XMKP | pfet lvt | VDD well | H Y K2 | 1 / 0.35 | H kick switch (Y) |
| XMIN | nfet | p band (VSS) | Y H VSS | 0.42 / 2 | output inverter H->Y |
| XMIP | pfet lvt | VDD well | Y H VDD | 1 / 0.35 | output inverter H->Y |

Measured (schematic):

| corner | sweep | unity points (V) | NM input-low | NM input-high | Y at low input | Y at high input |
|---|---|---|---|---|---|---|
| tt | up | 1.544/1.575 | 644 mV | 225 mV | 0.059 mV | 1.8000 V |
| tt | down | 1.168/1.195 | 268 mV | 605 mV | 0.059 mV | 1.8000 V |
| ss | up | 1.395/1.424 | 595 mV | 176 mV | 0.354 mV | 1.6000 V |
| ss | down | 1.064/1.085 | 264 mV | 514 mV | 0.354 mV | 1.6000 V |

| corner | input | P_VDD (nW) | P_VMID (nW) | abs sum (nW) | t_pd (ps) | 10-90 % (ps) |
|---|---|---|---|---|---|---|
| tt | lo (output falls on entry) | 5.412 | 0.000 | 5.413 | 1049 | 1457 |
| tt | hi (output rises on entry) | 11.040 | 0.000 | 11.040 | 1545 | 1183 |
| ss | lo (output falls on entry) | 16.154 | -0.000 | 16.154 | 1803 | 2619 |
| ss | hi (output rises on entry) | 33.457 | 0.000 | 33.458 | 3210 | 2131 |

### ls_dcvs — 4T DCVS, [VSS, VMID] complementary inputs -> full swing, **non-inverting in A**

MN1 (gate A) / MN2 (gate B = not A), each 0.9 x 6, against cross-coupled HVT loads 0.42/1.0.
As the field notes say, a minimum DCVS does not switch from a VMID-high input: the input pair
must overpower a fully-on load with only VMID of gate drive. The noise margins in the table are
for a complementary sweep (A rises while B falls). The output rise (through the weak 0.42/1.0
load) is slow: 2.3 ns tt, 3.9 ns ss at 15 fF; at ss it needs more than 10 ns to settle within
10 mV of VDD (it does in DC). Static power is junction/subthreshold leakage only.

Devices (schematic sizes):

| device | type | well / body | D G S | W x m / L (um) | role |
|---|---|---|---|---|---|
| XMN1 | nfet | p band (VSS) | X A VSS | 0.9 x 6 / 0.15 | input pair (A) |
| XMN2 | nfet | p band (VSS) | Y B VSS | 0.9 x 6 / 0.15 | input pair (B) |
| XMP1 | pfet hvt | VDD well | X Y VDD | 0.42 / 1 | cross-coupled load (gate Y) |
| XMP2 | pfet hvt | VDD well | Y X VDD | 0.42 / 1 | cross-coupled load (gate X) |

Measured (schematic):

| corner | sweep | unity points (V) | NM input-low | NM input-high | Y at low input | Y at high input |
|---|---|---|---|---|---|---|
| tt | up | 0.654/0.659 | 654 mV | 241 mV | 0.000 mV | 1.8000 V |
| tt | down | 0.241/0.357 | 241 mV | 543 mV | 0.000 mV | 1.8000 V |
| ss | up | 0.608/0.613 | 608 mV | 187 mV | 0.000 mV | 1.6000 V |
| ss | down | 0.187/0.299 | 187 mV | 501 mV | 0.000 mV | 1.6000 V |

| corner | input | P_VDD (nW) | P_VMID (nW) | abs sum (nW) | t_pd (ps) | 10-90 % (ps) |
|---|---|---|---|---|---|---|
| tt | lo (output falls on entry) | 0.003 | -0.000 | 0.003 | 109 | 187 |
| tt | hi (output rises on entry) | 0.003 | -0.000 | 0.003 | 2331 | 3373 |
| ss | lo (output falls on entry) | 0.024 | -0.000 | 0.024 | 280 | 578 |
| ss | hi (output rises on entry) | 0.024 | -0.000 | 0.024 | 3890 | 5522 |

### tclamp0 — ternary clamp-to-0 (6T), pins A, EN, Y; **EN = 1 isolates**

EN = 0: the pass gate MPN/MPP (two fingers each) connects A to Y (all three levels pass; DC
error < 0.02 mV over the whole A range). EN = 1: the pass gate opens and the clamp gate MCN/MCP ties Y to VMID, the
Kleene "unknown -> 0" safe value. ENB is made inside (MIN/MIP), so a single enable pin is
needed. Both pFETs are LVT so that VMID passes with VMID of gate drive. The cell is a pass
structure, not a restoring gate: while passing, Y is driven from A's driver through the pass
gate, 0.47 / 4.0 / 2.2 kOhm at A = T / 0 / +1 (tt; 0.76 / 8.9 / 3.2 kOhm at ss), so the t_pd in
the table (ideal source) must be added to the driver's own delay into the extra load. Isolated,
Y stays within 0.03 mV (tt) / 0.21 mV (ss) of VMID for every A (the offset is the LVT pass
pFET's leakage from A = +1 into the clamp); EN edges with A = 0 disturb Y by about 51 mV (15 fF)
for a short time.

Devices (schematic sizes):

| device | type | well / body | D G S | W x m / L (um) | role |
|---|---|---|---|---|---|
| XMIN | nfet | p band (VSS) | ENB EN VSS | 0.42 / 0.15 | inverter EN->ENB |
| XMIP | pfet hvt | VDD well | ENB EN VDD | 0.84 / 0.15 | inverter EN->ENB |
| XMPN | nfet | p band (VSS) | Y ENB A | 0.9 x 2 / 0.15 | pass gate A->Y (ENB) |
| XMPP | pfet lvt | VDD well | Y EN A | 1 x 2 / 0.35 | pass gate A->Y (EN) |
| XMCN | nfet | p band (VSS) | Y EN VMID | 0.9 / 0.15 | clamp gate VMID->Y (EN) |
| XMCP | pfet lvt | VDD well | Y ENB VMID | 1 / 0.35 | clamp gate VMID->Y (ENB) |

Measured (schematic):

| corner | EN | A | Y (V) | Y - expected (mV) | P_VDD (nW) | P_VMID (nW) | P_A, from A's driver (nW) |
|---|---|---|---|---|---|---|---|
| tt | 0 | T | 0.00000 | 0.0000 | 0.000 | 0.000 | 0.000 |
| tt | 0 | 0 | 0.90000 | 0.0000 | 0.000 | -0.000 | -0.000 |
| tt | 0 | +1 | 1.80000 | -0.0040 | 0.000 | -1.505 | 3.010 |
| tt | 1 | T | 0.90000 | 0.0000 | 0.003 | 0.000 | 0.000 |
| tt | 1 | 0 | 0.90000 | 0.0000 | 0.003 | -0.000 | -0.000 |
| tt | 1 | +1 | 0.90003 | 0.0257 | 0.003 | -3.010 | 6.020 |
| ss | 0 | T | 0.00000 | 0.0000 | 0.000 | 0.001 | 0.000 |
| ss | 0 | 0 | 0.80000 | 0.0000 | 0.000 | -0.000 | 0.000 |
| ss | 0 | +1 | 1.59998 | -0.0180 | 0.000 | -4.667 | 9.333 |
| ss | 1 | T | 0.80000 | 0.0000 | 0.001 | 0.002 | 0.000 |
| ss | 1 | 0 | 0.80000 | 0.0000 | 0.001 | 0.000 | 0.000 |
| ss | 1 | +1 | 0.80021 | 0.2051 | 0.001 | -9.336 | 18.672 |

| corner | arc | t_pd (ps) | settles to (V) |
|---|---|---|---|
| tt | A T->0 (EN=0) | 11 | 0.9000 |
| tt | A 0->+1 (EN=0) | 46 | 1.8000 |
| tt | A +1->0 (EN=0) | 51 | 0.9000 |
| tt | A 0->T (EN=0) | 19 | 0.0000 |
| tt | A T->+1 (EN=0) | 23 | 1.8000 |
| tt | A +1->T (EN=0) | 33 | 0.0000 |
| tt | EN 0->1 isolate (A=T) | 61 | 0.9000 |
| tt | EN 1->0 release (A=T) | 77 | 0.0000 |
| tt | EN 0->1 isolate (A=+1) | 134 | 0.9000 |
| tt | EN 1->0 release (A=+1) | 52 | 1.8000 |
| tt | EN 0->1 isolate (A=0) | - (excursion 51 mV) | 0.9000 |
| tt | EN 1->0 release (A=0) | - (excursion 51 mV) | 0.9000 |
| ss | A T->0 (EN=0) | 18 | 0.8000 |
| ss | A 0->+1 (EN=0) | 64 | 1.6000 |
| ss | A +1->0 (EN=0) | 77 | 0.8000 |
| ss | A 0->T (EN=0) | 30 | 0.0000 |
| ss | A T->+1 (EN=0) | 35 | 1.6000 |
| ss | A +1->T (EN=0) | 47 | 0.0000 |
| ss | EN 0->1 isolate (A=T) | 93 | 0.8000 |
| ss | EN 1->0 release (A=T) | 107 | 0.0000 |
| ss | EN 0->1 isolate (A=+1) | 210 | 0.8002 |
| ss | EN 1->0 release (A=+1) | 69 | 1.6000 |
| ss | EN 0->1 isolate (A=0) | - (excursion 52 mV) | 0.8000 |
| ss | EN 1->0 release (A=0) | - (excursion 50 mV) | 0.8000 |

## Input capacitance (tt, effective over a full input step, 15 fF load)

| cell | sti | sti_subrail | nti | pti | ls_lo2full | ls_hi2full | ls_dcvs (A) | tclamp0 |
|---|---|---|---|---|---|---|---|---|
| C_in (fF) | 19.7 | 16.5 | 6.1 | 13.5 | 6.6 | 13.0 | 8.1 | 23.2 (includes the 15 fF load seen through the pass gate) |

## Layout hints

General: every VMID-well device is a pFET with body VMID and all its terminals within
[VSS, VMID]; every pFET whose drain can reach VDD is in the VDD well (the TG pFETs `XMTP`,
`XMPT`, `XMPP`, `XMCP` have a VMID terminal but sit in the VDD well, body VDD, as in
`tiemid`). nFET fingers are <= 0.9 um, so any nFET may share a gate column with a different-net
pFET.

`sti_subrail` (the only large cell; about 25 nFET fingers, 16 VDD-band fingers, 3 VMID-band
fingers, so the n band sets the width: expect about 32-38 sites):

* Gate nets that appear in two or three bands and can run as one poly column where the fingers
  line up: **A** (MDLN x3, MDHN x4 | MDHP x3, MDHH x2 | MDLP x2), **LD** (MLN x2, MRN1 x2, MHC |
  MLP1 | MLKP), **LB** (MLIN x2 | MLIP, MPU), **H** (MND, MRN2, MHIN | MRP2, MHIP), **HD** (MHN1,
  MHKN x3 | MHP), **E** (MEN, MTN | MEP), **Y** as a gate (MLKN | MHKP), **HB** (MHN2), **L**
  (MLP2 x2, MRP1).
* Diffusion sharing: MDHN (4 fingers) and MHKN (3 fingers) and MTN all have a source on VMID:
  one VMID diffusion strip under the VMID met2 track (it crosses the n band). MDLN/MLN/MLIN/
  MRN1/MRN2/MEN/MND/MHC/MHN2/MHIN sources on VSS. MDHP/MDHH/MLP1/MLIP/MHP/MHIP/MEP/MPU/MRP1 sources
  on VDD. VMID band: one chain `K1 LD VMID A LD A VMID` (MLKP + the two MDLP fingers).
  Series pairs with an internal node and no contact needed: MLP1-MLP2 (X1), MHN1-MHN2 (X2),
  MRP1-MRP2 (X3); MLKP-MLKN (K1) and MHKN-MHKP (K2) cross bands, so K1 and K2 need a short route.
* High-impedance, slow nodes, keep short and away from A and Y: **LD** and **HD** (driven with a
  few uA at VMID of gate drive), **K1**, **K2**, and **H/LB** during the kick. Their
  capacitance sets the arcs (+1 -> 0 and -> T); every fF added there shows up in t_pd.
* The VMID gate MTN/MTP and the rail drivers MPU/MND all end on Y: put them next to each other
  and to the Y pin; MTN/MTP also need VMID (met2 track) close by.
* A damaged copy with E and EB swapped on the VMID gate fails the state-0 check in simulation
  (the gate is open in state 0 and on in T/+1).

`sti`: NTI (MN1 x3, MP1 0.42/1.0) and PTI (MN2 0.42/2.0, MP2 1.7 x 2) share the A column;
the two long devices (MP1 L = 1, MN2 L = 2) dominate the width.

Shifters: `ls_lo2full` needs the VMID well for MKP only (one 0.42 finger) and a K1 route from
the VMID band to MKN in the n band; `ls_hi2full` has a 5-finger VMID-source kick (MKN) next to
the H node; `ls_dcvs` is two 6-finger nFET rows (A and B must not be swapped: the cell is
asymmetric only through them) and two long-L loads. `tclamp0`: the two transmission gates share
the Y diffusion; A, Y and VMID are the analog nodes.

## Known limitations and open points

* `sti_subrail` is 30T, one above the 29T of the paper's sub-rail inverter (the H clear device, needed for
  the cold corners only; drop `XMHC` for a 29T cell that still meets every tt/ss mark).
* Arc delays of `sti_subrail` are 0.8-2.7 ns (tt) and 1.9-5.9 ns (ss) schematic. They are set
  by sub-rail nodes driven with VMID of gate overdrive; +1 -> 0 is the slowest (body effect on
  the VMID-source kick). At -40 C / 1.62 V it is 21-32 ns. A triple-well (deep n-well) version
  would remove the body effect; the current device rules exclude it.
* The shifters are not purely feed-forward: each keeps a half-latch (its own output cuts the
  stack to the other rail), which is what makes them static-current-free in both states. There
  is no cross-coupled pair and no DC convergence problem at tt or ss.
* `tclamp0` is non-restoring (pass gate). A restoring Kleene guard (as in the paper) would be
  two sub-rail STIs plus enables, about 60T.
* `pti` and `sti` keep the expected crowbar in state 0 (5.2 uW tt).
