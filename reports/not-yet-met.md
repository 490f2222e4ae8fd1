# Not yet met

The one list of what is not yet met (spec, Honest figures): every target of the product
description or of the paper that no measured run meets yet, and every cell, structure, corner,
term of the P&R flow's timing setup and planted fault named there that is not built yet. Each row
gives the target and its source, the value measured, the corner and the bench; "not measured"
where no run has measured the target. A row leaves the list only when a measured run meets it;
no release is tagged while the list holds a row. Ratios are ours / the kit's sky130_fd_sc_hd cell
through the one compare bench, given as tt_025C_1v80 / ss_100C_1v60. Rows marked *tested* are
read back by a test, which fails when the list and the measurement disagree.

| figure | target (source) | measured | corner | bench |
|---|---|---|---|---|
| inputs with two track crossings | every input pin holds at least two track crossings (x 0.23 + 0.46 i, y 0.17 + 0.34 k) in its li1 (spec, Targets) | one crossing: `buf_x8.A` `inv_x4.A` `iso_clamplo.A` `iso_clamplo.EN` `ls_dcvs.B` `nand2_x1.A` `nor2_x1.A` `nor2_x1.B` `tgate.ENB` (every other input has two or more) | layout | tests/test_routability.py (*tested*) |
| outputs on li1 | output pins on li1 alone wherever the cell has room (spec, Targets) | on li1 alone: inv_x1, inv_x4, nand2_x1, nor2_x1, nti, pti, ls_lo2full, ls_hi2full, tiehi, tielo; with on-grid met1 in the pin: `buf_x4.Y` `buf_x8.Y` `dff_x1.Q` `inv_x16.Y` `inv_x8.Y` `iso_clamplo.Y` `ls_dcvs.Y` `sti.Y` `sti_subrail.Y` `tclamp0.Y` `tgate.Y` `tiemid.Y` (multi-finger drains joined over the channel, or no li1 way across it) | layout | tests/test_routability.py (*tested*) |
| in-cell met1 on the track grid | in-cell met1 centred on the tracks (spec, Targets) | the dense ternary cells route only on looser grids: `sti` (vertical met1 jumpers on S/D columns), `sti_subrail` (half-track grid); every other cell on the track grid | layout | tests/test_routability.py (*tested*) |
| sti_subrail mid-band crossing, output 1 -> T | <= 69.7 ps in 0.65-1.15 V at 15 fF, tt (spec, Targets; Q27-Trilith paper, Post-Layout RC PEX and Ring Oscillator Dynamics) | 129.15 ps (input T -> +1) | tt_025C_1v80 | evtrit sim sti_subrail |
| sti_subrail mid-band crossing, output T -> 1 | <= 69.7 ps at 15 fF, tt, the other way (spec, Targets) | not measured: the bench times the mid-band on output 1 -> T edges only | tt_025C_1v80 | evtrit sim sti_subrail |
| sti_subrail slowest arc at 15 fF, tt | <= 1.5 ns (spec, Targets) | 4962.23 ps (input +1 -> 0); five of the six arcs above 1.5 ns | tt_025C_1v80 | evtrit sim sti_subrail |
| sti_subrail slowest arc at 15 fF, ss | <= 3 ns (spec, Targets) | 10487.59 ps (input +1 -> 0); all six arcs above 3 ns | ss_100C_1v60 | evtrit sim sti_subrail |
| sti_subrail noise margin at 75/75 corners | >= 10 % VDD at every corner of the 75-corner grid (spec, Targets; the paper's >= 15.43 %: Q27-Trilith paper, Post-Layout RC PEX and Ring Oscillator Dynamics) | not measured on the grid; worst 17.22 % at tt_025C_1v80 and 17.25 % at ss_100C_1v60 (state +1, up sweep; not grid corners); an earlier informative run on a former layout (design note of the ternary cells) read 9.8 % at fs_n40C_1v62 | 75 PVT corners | evtrit sim sti_subrail (tt and ss only) |
| sti_subrail state 0 at 75/75 corners | within 9.51 mV of VMID at every corner of the 75-corner grid (spec, Targets) | not measured on the grid; 0.00 mV at tt_025C_1v80 and at ss_100C_1v60 | 75 PVT corners | evtrit sim sti_subrail (tt and ss only) |
| sti_subrail no false 0 | on a T <-> +1 edge the output stays in the 0 band no longer than the arc's transition time (spec, Targets) | not measured: no bench measures the time spent in the 0 band | - | - |
| inv_x1 delay beside inv_1 | <= 1.00x at FO4 and at 15 fF (spec, Targets) | 1.11 / 1.11 (FO4 fall); FO4 rise 1.08 / 1.09; 15 fF fall 1.04 / 1.03; 15 fF rise 1.01 / 1.01 | tt_025C_1v80 / ss_100C_1v60 | evtrit compare |
| inv_x4 delay beside inv_4 | <= 1.00x at FO4 and at 15 fF (spec, Targets) | 1.03 / 1.02 (15 fF fall); FO4 fall 1.01 / 0.99; 15 fF rise 1.01 / 1.00 | tt_025C_1v80 / ss_100C_1v60 | evtrit compare |
| inv_x8 delay beside inv_8 | <= 1.00x at FO4 and at 15 fF (spec, Targets) | 1.04 / 1.02 (15 fF fall); FO4 fall 1.03 / 1.00 | tt_025C_1v80 / ss_100C_1v60 | evtrit compare |
| inv_x16 delay beside inv_16 | <= 1.00x at FO4 and at 15 fF (spec, Targets) | 1.08 / 1.05 (15 fF fall); FO4 fall 1.04 / 1.01; 15 fF rise 1.03 / 1.02 | tt_025C_1v80 / ss_100C_1v60 | evtrit compare |
| buf_x4 delay beside buf_4 | <= 1.00x at FO4 and at 15 fF (spec, Targets) | 1.06 / 1.05 (FO4 rise); FO4 fall 1.03 / 1.02; 15 fF rise 1.03 / 1.02; 15 fF fall 1.01 / 1.00 | tt_025C_1v80 / ss_100C_1v60 | evtrit compare |
| buf_x8 delay beside buf_8 | <= 1.00x at FO4 and at 15 fF (spec, Targets) | 1.03 / 1.02 (FO4 fall and 15 fF fall); 15 fF rise 1.03 / 1.01; FO4 rise 1.01 / 1.00 | tt_025C_1v80 / ss_100C_1v60 | evtrit compare |
| nand2_x1 delay beside nand2_1 | <= 1.00x at FO4 and at 15 fF (spec, Targets) | 1.02 / 1.01 (15 fF fall) | tt_025C_1v80 / ss_100C_1v60 | evtrit compare |
| nor2_x1 delay beside nor2_1 | <= 1.00x at FO4 and at 15 fF (spec, Targets) | 1.05 / 1.04 (15 fF fall); FO4 fall 1.02 / 1.01; 15 fF rise 1.01 / 1.01 | tt_025C_1v80 / ss_100C_1v60 | evtrit compare |
| iso_clamplo delay beside lpflow_inputiso0p_1 | <= 1.00x at FO4 and at 15 fF (spec, Targets) | 1.08 (FO4 rise; 0.96 at ss) | tt_025C_1v80 | evtrit compare |
| ls_hi2full delay beside lpflow_lsbuf_lh_hl_isowell_tap_1 | <= 1.00x at 15 fF (spec, Targets) | 1.11 (15 fF rise, 1858 ps against 1675 ps) | tt_025C_1v80 | evtrit compare |
| level shifters' FO4 delay beside the kit | <= 1.00x at FO4 (spec, Targets) | not measured: the bench runs ls_lo2full, ls_hi2full and ls_dcvs at 15 fF only | tt_025C_1v80 / ss_100C_1v60 | evtrit compare |
| level shifters' edges without a ratio | delay and energy <= 1.00x at 15 fF (spec, Targets) | not measured: the kit shifters (low supply at VMID) complete no falling edge at tt and no edge at ss within the bench's 8 ns window, so ls_lo2full and ls_hi2full fall delay, every ss delay and the energy of all three shifters have no ratio | tt_025C_1v80 / ss_100C_1v60 | evtrit compare |
| ls_dcvs rising output in the compare bench | settles within the bench's 8 ns window, so its 15 fF rise delay has a ratio to lpflow_lsbuf_lh_isowell_tap_1 (spec, Targets; spec, Phase 1 cells) | not settled (shown as `-`) | tt_025C_1v80 | evtrit compare |
| dff_x1 beside the kit's flip-flop | delay, energy, leakage <= 1.00x; area <= 2.0x at x1 (spec, Targets; spec, Phase 1 cells) | not measured: the compare bench holds no pair for it (nearest kit cell dfxtp_1) | tt_025C_1v80 / ss_100C_1v60 | evtrit compare |
| inv_x1 energy beside inv_1 | <= 1.00x (spec, Targets) | 1.08 / 1.08 (FO4, fan-out included) | tt_025C_1v80 / ss_100C_1v60 | evtrit compare |
| inv_x4 energy beside inv_4 | <= 1.00x (spec, Targets) | 1.01 / 1.01 (internal, 15 fF) | tt_025C_1v80 / ss_100C_1v60 | evtrit compare |
| buf_x4 energy beside buf_4 | <= 1.00x (spec, Targets) | 1.08 / 1.09 (FO4, fan-out included); internal at 15 fF 1.05 / 1.05 | tt_025C_1v80 / ss_100C_1v60 | evtrit compare |
| nor2_x1 energy beside nor2_1 | <= 1.00x (spec, Targets) | 1.01 / 1.01 (internal, 15 fF); FO4 1.00 / 1.00 | tt_025C_1v80 / ss_100C_1v60 | evtrit compare |
| iso_clamplo energy beside lpflow_inputiso0p_1 | <= 1.00x (spec, Targets) | 1.22 / 1.22 (FO4, fan-out included) | tt_025C_1v80 / ss_100C_1v60 | evtrit compare |
| inv_x1 leakage beside inv_1 | <= 1.00x (spec, Targets) | 1.03 (1.00 at tt) | ss_100C_1v60 | evtrit compare |
| nand2_x1 leakage beside nand2_1 | <= 1.00x (spec, Targets) | 1.05 (1.00 at tt) | ss_100C_1v60 | evtrit compare |
| nor2_x1 leakage beside nor2_1 | <= 1.00x (spec, Targets) | 1.05 (1.00 at tt) | ss_100C_1v60 | evtrit compare |
| iso_clamplo leakage beside lpflow_inputiso0p_1 | <= 1.00x (spec, Targets) | 1.32 (0.45 at tt) | ss_100C_1v60 | evtrit compare |
| ls_lo2full leakage beside lpflow_lsbuf_lh_isowell_tap_1 | <= 1.00x (spec, Targets) | 666.05 / 179.37 (4206 pW against 6.32 pW at tt) | tt_025C_1v80 / ss_100C_1v60 | evtrit compare |
| ls_hi2full leakage beside lpflow_lsbuf_lh_hl_isowell_tap_1 | <= 1.00x (spec, Targets) | 1226.96 / 617.31 (7749 pW against 6.32 pW at tt) | tt_025C_1v80 / ss_100C_1v60 | evtrit compare |
| inv_x4 area beside inv_4 | <= 1.5x at x4 and above (spec, Targets) | 2.40 (15.01 / 6.26 um2) | layout | evtrit compare |
| inv_x8 area beside inv_8 | <= 1.5x at x4 and above (spec, Targets) | 1.78 (20.02 / 11.26 um2) | layout | evtrit compare |
| buf_x4 area beside buf_4 | <= 1.5x at x4 and above (spec, Targets) | 2.67 (20.02 / 7.51 um2) | layout | evtrit compare |
| buf_x8 area beside buf_8 | <= 1.5x at x4 and above (spec, Targets) | 1.67 (25.02 / 15.01 um2) | layout | evtrit compare |
| nand2_x1 area beside nand2_1 | <= 2.0x at x1 (spec, Targets) | 2.67 (10.01 / 3.75 um2) | layout | evtrit compare |
| nor2_x1 area beside nor2_1 | <= 2.0x at x1 (spec, Targets) | 2.67 (10.01 / 3.75 um2) | layout | evtrit compare |
| Liberty corner ff_n40C_1v95 | one Liberty file per corner, tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, identical index grids (spec, Corners) | not built: lib/ holds tt_025C_1v80 and ss_100C_1v60 only; the simulator's corner table knows tt and ss only | ff_n40C_1v95 | evtrit liberty |
| Liberty at every corner | every entry type of every row cell within the independent checker's tolerance at every corner (spec, Targets) | not measured at ff_n40C_1v95 (no Liberty); at tt and ss every entry of every table of the 29 row cells and what each cell's Liberty states beside its tables (function, three-state, flip-flop group, pins, supplies) and the header, 10368 points, 0 outside tolerance | ff_n40C_1v95 | python -m evtrit.libcheck |
| Release 2: 75 PVT corners behind a make target | {tt,ff,ss,fs,sf} x {-40,-20,27,85,125} C x {1.62,1.80,1.98} V, named as `sf_n40C_1v62` (spec, Release 2; spec, Corners) | not built: no make target, no grid corner in the simulator | 75 PVT corners | - |
| landing check with every cell and corner | within 60 minutes on 2 cores with every cell and corner the library has (spec, Targets) | 24.5 min on 2 cores (2 jobs, with the rings' whole-path runs, the Liberty checker's logic, pin and header checks, the proof of every synthesized netlist, every extraction at fixed addresses, each pin's levels held to its schematic and each LEF pin to its GDS label; 25.8 min for the whole `bash .ci/run` with an empty HOME on a fresh clone of another user, 2026-12-18; earlier runs of the check 17.9 to 45.5 min, the spread the host's load, 44.2 min (45.1 for `bash .ci/run`) while a macro build ran on the host's six other cores) with the 29 Phase 1 cells at tt_025C_1v80 and ss_100C_1v60; not measured with ff_n40C_1v95, the cells being added or the timing setup of the P&R flow | tt_025C_1v80, ss_100C_1v60 | make test (python -m evtrit.landing) |
| P&R flow on OpenROAD-flow-scripts | OpenROAD-flow-scripts ($FLOW_HOME) with a platform of ours kept in the repo (spec, Timing setup of the P&R flow) | not built: the block flow is our own OpenROAD script (flow/openroad/flow.tcl); no OpenROAD-flow-scripts platform in the repo | - | make block |
| a real block from RTL | synthesis, repair, clock tree, timing repair, routing, then DRC in both decks, LVS, setup and hold slack >= 0 and no limit violated at every corner (spec, Targets) | gcd: Yosys synthesis and our flow with no repair_design, clock-tree synthesis or repair_timing; routed to 0 violations, Magic DRC 0, KLayout DRC 0, LVS unique match; its slack and limit violations not reported; no ff corner | tt_025C_1v80, ss_100C_1v60 | make routebench |
| gcd floorplan to routed beside the kit's | no slower than the kit's gcd on sky130hd, same flow steps, same cores (spec, Targets) | not measured on the same steps: 69.0 s against the kit's 259.4 s (0.27x), ours running no clock-tree synthesis or timing repair, which the kit's steps include | 2 cores | make routebench |
| CPU-sized block: LVS time | a block of 10,000 cells or more: LVS within 10 minutes on 2 cores (spec, Targets) | not measured: no CPU-sized design or bench in the repo | - | - |
| CPU-sized block: taps share | taps <= 5 % of the core (spec, Targets) | not measured: no CPU-sized design or bench in the repo | - | - |
| CPU-sized block: die area beside sky130hd | die area <= 1.5x the same RTL on sky130hd (spec, Targets) | not measured: no CPU-sized design or bench in the repo | - | - |
| STA corner ff_n40C_1v95 | STA at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 (spec, Timing setup of the P&R flow) | not run: the block flow times tt and ss only; no ff Liberty | ff_n40C_1v95 | make block |
| RC per STA corner | nom RC at tt, max RC at ss, min RC at ff, from the kit's rules.openrcx.sky130A.{nom,max,min}.calibre (spec, Timing setup of the P&R flow) | one OpenRCX extraction with the nom rules, read at tt and at ss; max and min rules not used | ss_100C_1v60, ff_n40C_1v95 | make block |
| timing derates | set_timing_derate -early 0.95 and -late 1.05, cell and net delays, at every corner (spec, Timing setup of the P&R flow) | none in the flow's scripts or constraints | tt_025C_1v80, ss_100C_1v60 | make block |
| clock of the test block | clk, period 20.0 ns, uncertainty 0.25 ns, propagated after clock-tree synthesis (spec, Timing setup of the P&R flow) | tests/cases/block.sdc 20.0 ns, tests/cases/gcd.sdc 15.0 ns; neither sets an uncertainty; no clock-tree synthesis, the clock stays ideal | - | make block, make routebench |
| timing limits | max_transition 1.5 ns, each pin's max_capacitance, max fanout 10; each violation fails the block (spec, Timing setup of the P&R flow) | max fanout neither set nor checked; max-slew and max-capacitance violators printed by flow/openroad/sta.tcl but not counted | tt_025C_1v80, ss_100C_1v60 | make block |
| block verdict with its timing terms | PASS only with setup and hold slack >= 0 at all three corners and 0 limit violations (spec, Timing setup of the P&R flow; spec, Checks on every landing) | setup and hold slack >= 0 at tt and ss are terms of the block verdict (block.sta_failing); ff is not timed and max-transition, max-capacitance and max-fanout violations are not terms; gcd in the landing check runs without sign-off | tt_025C_1v80, ss_100C_1v60 | make block |
| test of the flow's timing setup | a test compares the flow's files with the values of the timing setup (spec, Timing setup of the P&R flow) | none | - | - |
| sti_subrail 5-stage ring | >= 81.2 MHz at tt (spec, Targets; Q27-Trilith paper, Post-Layout RC PEX and Ring Oscillator Dynamics) | 36.95 MHz | tt_025C_1v80 | make test (ring stage: evtrit ro --cell sti_subrail --stages 5) |
| sti_subrail 5-stage ring at ff and sf_n40C_1v62 | rail to rail at tt, ss, ff and sf_n40C_1v62 (spec, Targets) | not measured at ff and sf_n40C_1v62: the structure benches run tt and ss only (tt -0.016 / 1.807 V, ss -0.014 / 1.613 V in the landing check of 2026-12-17) | ff, sf_n40C_1v62 | evtrit ro --cell sti_subrail --stages 5 |
| structure figures beside an independent bench | every reported figure compared with an independent bench, its own deck and measurement code (spec, Honest figures) | not built for the structures: ring frequency and swing, every divided output, the OUT pin's frequency and swing, the supply currents, chain delays and array select times come from the structure bench (evtrit ro / chain / array) alone | tt_025C_1v80, ss_100C_1v60 | - |
| Release 2: triple-well sub-rail STI | `sti_subrail_tw`, the dnwell variant of sti_subrail, passing every landing check (spec, Release 2; spec, Cell names and pins) | not built | - | - |
| sti_subrail_tw speed at sf_n40C_1v62 | worst arc at least 3x faster than sti_subrail's (spec, Targets; the paper's 3.08x: Q27-Trilith paper, Post-Layout RC PEX and Ring Oscillator Dynamics) | not measured (cell not built) | sf_n40C_1v62 | - |
| sti_subrail_tw noise margin at 75/75 corners | >= 15.43 % VDD at every corner of the 75-corner grid (spec, Targets) | not measured (cell not built) | 75 PVT corners | - |
| sti_subrail_tw area | <= 1016 / 3 = 338.7 um2 (spec, Targets; Q27-Trilith paper, Post-Layout RC PEX and Ring Oscillator Dynamics) | not measured (cell not built) | layout | - |
| Release 2: ternary SRAM bitcell | `tsram` passing every landing check (spec, Release 2; spec, Cell names and pins) | not built | - | - |
| tsram static power | <= 15 nW in every stored state at tt (spec, Targets) | not measured (cell not built) | tt_025C_1v80 | - |
| tsram read disturb | <= 1 mV (spec, Targets) | not measured (cell not built) | - | - |
| tsram area | <= 500 um2 per bit (spec, Targets) | not measured (cell not built) | layout | - |
| Release 2: ternary SRAM bitcell array | every value written and read back in every cell after extraction at tt and ss (spec, Release 2; spec, Targets) | not built | tt_025C_1v80, ss_100C_1v60 | - |
| tsram array half-select disturb | <= 7.12 mV (spec, Targets; Q27-Trilith paper, Decoupled T-SRAM, 2D Array, SEU, and Kleene Guards) | not measured (array not built) | - | - |
| cells being added: binary drives | `inv_x2` `buf_x1` `buf_x2` `buf_x16` `nand2_x2` `nand2_x4` `nor2_x2` `nor2_x4`, each passing every landing check (spec, Cell names and pins) | not built | - | make test |
| cells being added: binary logic | `nand3_x1` `nor3_x1` `and2_x1` `or2_x1` `xor2_x1` `xnor2_x1` `mux2_x1` `aoi21_x1` `oai21_x1` `aoi22_x1` `oai22_x1`, each passing every landing check (spec, Cell names and pins) | not built | - | make test |
| cells being added: sequential and clock | `dffr_x1` `dlat_x1` `clkbuf_x4` `clkbuf_x8`, each passing every landing check (spec, Cell names and pins) | not built | - | make test |
| cells being added: ternary gates | `tmin2` `tmax2` `tnand2` `tnor2` `tmux3` `tlat`, each passing every landing check (spec, Cell names and pins) | not built | - | make test |
| ternary gates noise margin | >= 10 % VDD per input pin and state at tt and ss (spec, Targets) | not measured (cells not built) | tt_025C_1v80, ss_100C_1v60 | - |
| ternary gates state 0 | within 9.51 mV of VMID (spec, Targets) | not measured (cells not built) | tt_025C_1v80, ss_100C_1v60 | - |
| ternary gates static power | <= 100 nW in every input state at tt (spec, Targets) | not measured (cells not built) | tt_025C_1v80 | - |
| planted fault: an inner node cut | a cell with an inner node cut, caught (spec, Checks on every landing) | not among the landing check's damaged cases (build/landing/summary.txt lists them) | layout | python -m evtrit.landing |
| planted faults of the block's timing verdict | for each corner and each term (setup, hold, max transition, max capacitance, max fanout) one case failing alone just past its limit and one passing just inside (spec, Honest figures) | setup and hold, 1 ps short at tt or ss alone, are caught (tests/test_gate_edges.py); none for ff or the three limits, which are not terms yet | ff_n40C_1v95; the limits at every corner | - |
