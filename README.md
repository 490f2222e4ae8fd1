# evtrit

Standard cells for SKY130A, binary and balanced ternary (T, 0, +1 at VSS, VMID = VDD/2, VDD),
drawn, verified and characterized by our own Python code on [gdstk](https://pypi.org/project/gdstk/),
and composed into a shuttle test-structure macro. A cell counts only when the kit's sign-off
tools call it good: Magic DRC (full) and the kit's KLayout deck between tap cells and in the
abutment array, netgen LVS against the cell's schematic (a source file written from the
circuit, never from a layout: see "Where the sources come from") with its port order checked, ngspice on the Magic-extracted
netlist (R and C) at tt and ss, and a real OpenROAD block that places and routes every row cell.

## The two commands

```sh
make all    # set-up (a virtual environment .venv with the project's Python packages) and the
            # main job: every cell built and verified, the Liberty characterized into lib/, the
            # shuttle macro built, signed off (make verify) and its bring-up sheet written to reports/
make test   # the tests: the landing check (python -m evtrit.landing), which CI runs
```

`.ci/run` installs what it uses on a fresh Debian machine (make, then `make debian`: `apt-get
update` and `apt-get install python3-venv make`) and calls `make test`; it passes with an empty
HOME. `make setup` also runs `make debian` by itself where `python3 -m venv` fails. Needs on PATH: magic, netgen, klayout,
ngspice, openroad, sta, yosys, iverilog, verilator; the kit at `$PDK_ROOT` (`$PDK` = sky130A).
`make setup` (the first step of both commands) makes `.venv` with `python3 -m venv` and installs
the project's own Python packages into it from PyPI: gdstk (layout), liberty-parser (the Liberty
checker's reader) and pytest (the tests). `JOBS=N` sets the parallelism (default: `nproc`).

**`make test` (the landing check)** runs, in one entry point with a summary table at the end
(cells x checks, damaged cases caught, wall time per stage; also `build/landing/summary.txt`):
pytest (rule table, template, views, checkers and their damaged cases, the documents, the P&R block, structures,
the cells' routability and gcd routed to 0 violations; the abutment array's clean check, which
the `abut` stage runs and gates on, once there and not again in pytest)
beside the per-cell stages: every cell rebuilt from source, DRC in both tools between taps, LVS,
extracted simulation against the Verilog model at tt and ss (`cells`); the abutment array, DRC
in both tools and LVS (`abut`); committed `lib/` equal to freshly regenerated LEF, stubs and
Liberty (`views`); every entry of every table of every row cell's Liberty at tt and ss against
the independent checker's own simulation of that point (`libcheck`, below); the KLayout XOR against every
same-width sky130_fd_sc_hd cell (`xor`); after pytest, beside the chain, the ring pass mark
(`ring`): the 5-stage `sti_subrail` ring built from extracted cells (`evtrit ro`: placed, routed,
DRC, LVS, extracted) oscillating rail to rail at tt and ss (its tap node below 0.1 VDD and above
0.9 VDD), with the whole path to its OUT pin in the same extracted run: every divided output and
OUT measured (its last full period in the run) within 5 % of the ring frequency / 2^k, and OUT
below 0.1 VDD and above 0.9 VDD into the pad load; the 20T `sti` ring reported beside it. The run fails
if it changed, added or removed a file of the checkout (below); it prints the not-yet-met list
(below) and fails if the list is missing, and its last lines are the verdict with each term that
failed it (stages, unit tests and damaged cases first), so that the end of a run's output says why. Measured: **25.8 min on 2 cores** for the whole `bash .ci/run` with an empty HOME, on a fresh clone that belongs to another user (pinned to 2 cores with `taskset`, `JOBS=2`, 2026-12-18; landing check 24.5 min, the rest Debian packages, the virtual environment and the shared cases; runs of the three commits before it, each beside two others on the host's other cores, took 22.1, 22.2 and 24.9 min). Earlier runs of the same check on the same host took 18.4 to 45.1 min, the spread the host's load (45.1 min while a macro build ran on its six other cores); a run on a clone at a 101-character path with HOME=/nonexistent and no shared cases beside it passed, its parasitic netlists the same bytes as another run's. The last run is stated under the cell table.

Other targets: `make macro` then `make verify` (the macro's sign-off: Magic DRC full, the kit's
KLayout deck, netgen LVS of the whole macro), `make sheet`, `make compare`, `make block`,
`make routebench` (gcd on our library and on the kit's, below),
`make abut`, `make xor`, `make docs` (the design documents, below, and the template picture).

## Commands

| command | what it does |
|---|---|
| `evtrit list` | every cell with its family, width and last status |
| `evtrit cell NAME --out DIR` | DIR/NAME.gds, .cdl (the cell's schematic, a source file), .lef, .v (model), .<corner>.lib |
| `evtrit check [CELLS] [-j N]` | build and verify cells; writes build/status.json and build/status.md |
| `evtrit sim NAME --corners tt,ss` | ternary bench on the extracted netlist: DC window and noise margins, state-0 level, arcs, mid-band crossing, static power per state (reports/sim/) |
| `evtrit abut` | abutment array of every cell: DRC in both tools, LVS of the array |
| `evtrit library` | lib/evtrit.lef (SITE + every MACRO) and lib/evtrit_blackbox.v |
| `evtrit liberty [--cells ...]` | characterize into lib/evtrit__<corner>.lib (`make liberty` also runs the checker) |
| `python -m evtrit.libcheck --lib lib` | the independent Liberty checker: every entry of every table of every row cell at tt and ss, each against its own simulated point, and each cell's function, three-state, flip-flop group, pins and supplies and the header against the cell (`make libcheck`, reports/libcheck.md) |
| `evtrit compare` | our cells beside sky130_fd_sc_hd through one bench (reports/compare.md) |
| `evtrit ro / chain / array` | one test structure: GDS, netlist, LEF, report (DRC, LVS, extracted simulation) |
| `evtrit macro`, `make verify` | the shuttle macro and its sign-off |
| `evtrit sheet` | the bring-up sheet (reports/sheet.md, sheet.csv, array_golden.csv) |
| `evtrit readme` | refresh the tables below from the last `make test` and `evtrit compare` |
| `evtrit docs [--check]` | write docs/ from docs/src/, every figure filled in from the repository; `--check` lists stale documents, README blocks behind their reports and bad paths |

Bad input (unknown cell, bad option, an output directory that cannot be written, missing or
damaged macro records for `evtrit sheet`, a wrong or missing kit) gives one line on stderr and exit
code 2, and leaves nothing half-written (views, structure GDS and the sheet's files are written to temporary files
and renamed, a set of files only when all are written). Every command and `python -m` entry
point that reads the kit checks it before it makes a folder or writes a file
(`evtrit.pdk.require`): `PDK_ROOT` set and a folder, `PDK` unset or `sky130A`, the kit under it,
and each kit file evtrit reads (the Magic, KLayout, netgen, SPICE and OpenRCX files of
`libs.tech`, the sky130_fd_sc_hd tech LEF, LEF and GDS of `libs.ref`); the line names the first
thing missing (with `PDK=nokit`: `evtrit: error: no kit nokit under the kit root ...`). `list`,
`library`, `readme`, `docs` and `sheet` never read the kit and run without it. `evtrit sheet` reads the records of
`evtrit macro` and never starts the macro build itself. Limits that decide a result are counts
(router expansions, detailed-route iterations, simulation steps); wall-clock time-outs only guard
against a hung tool, and a run stopped by one gives no figure.

## Documents

`docs/template.md` (the row template) and `docs/ternary-design.md` (the ternary cells: circuits,
device tables, layouts, what was measured and what was not run) are written by `evtrit docs`
from their sources in `docs/src/`, in which every figure is a placeholder filled in from the
repository: the rule table and the row template, the schematics, `lib/` (LEF and Liberty), the
results of `evtrit sim` (`reports/sim/`) and the bring-up sheet (`reports/sheet.csv`); every
measured figure there is after extraction, at tt and ss. The landing check (`tests/test_docs.py`) fails
when a document differs from what `evtrit docs` writes (a figure gone stale after a new
`evtrit sim`, `evtrit liberty` or `evtrit sheet`: run `evtrit docs` then), when a source writes a
figure as a literal, when a README block that comes from a committed report (the ternary table,
the Liberty checker's result, the not-yet-met list) differs from that report, and when README,
a document or a report names a folder outside the repository or a repository file that is not
there. Not remade by any command, and not checked: README's own prose figures outside its
generated blocks. The run times (landing check, routing benchmark, macro build) are stated with
their run, date and cores; the commentary under "Beside sky130_fd_sc_hd" and "Liberty" was read
from the tables and reports beside it when it was written, and nothing compares it with them
again.

## Where the sources come from

A cell's schematic (`src/evtrit/cells/cdl/<cell>.cdl`) is a source file written from the circuit,
and its Verilog model (`src/evtrit/cells/verilog/<cell>.v`) one written from the cell's function;
LVS against a netlist taken from the layout would prove nothing. `src/evtrit/provenance.py` holds
them so, three ways:

* **No command writes a source.** `evtrit cell` copies the schematic and model into its output
  folder; nothing writes into `cells/cdl/` or `cells/verilog/`. The landing check runs the
  commands that build, extract, compare and simulate the cells (the cells, the abutment array,
  the views and the Liberty, the checker, the XOR, the block, the structures and the rings); it
  takes the digest of every file of the checkout before its stages and after them, and fails
  naming any file that changed, appeared or went. The checkout's files are git's tracked and
  not-ignored files, read also from a clone that belongs to another user (git's ownership check
  set aside for this read); in a copy without git's records, every file that `.gitignore` does
  not hide (build/, .venv/, logs and the rest stay out either way). The commands
  it does not run (`evtrit macro` and `make verify`, `evtrit sheet`, `compare`, `docs`, `readme`,
  `make routebench`) write into `build/`, `reports/`, `docs/` and README.md by design and only
  read the schematics; no check runs them for this.
* **LVS refuses a schematic with a mark of an extraction**, in it or in a file it includes:
  Magic's or KLayout's header, a device with diffusion areas or perimeters (`ad`, `as`, `pd`, `ps`),
  a kit device numbered by the extractor (`X0`, `M$1`), an extractor's node name (`Y.t0`, `A.n1`,
  `a_27_n53#`, `$5`), a bare R or C (every cell is kit devices only). netgen itself matches a
  layout against its own extraction uniquely; with this, that LVS fails (`tests/test_checkers.py`).
* **No project file says who did the work**: a file says what a source is and which command
  writes what. `tests/test_provenance.py` scans every file of the checkout but those taken from
  elsewhere (`tests/fixtures/`) and the check's own planted phrases (`tests/cases/provenance/`),
  and every commit message of the checkout's history (a copy without git's records has none to
  read), for the phrases that give the work to a person (the planted cases list their forms).

Not possible to check, and not checked: a netlist copied from an extraction and then cleared of
every mark (devices renamed, areas and parasitics removed) passes LVS like a schematic; what
holds against it is that no command of the project writes one.

## Where things are

| what | where |
|---|---|
| the kit: its check, the files evtrit reads, the layer map (read from the kit's `sky130A.lyp` at run time) | `src/evtrit/pdk.py` |
| rule table (kit rule names, values checked against both decks) | `src/evtrit/rules.py`, `tests/test_foundation.py` |
| row template (bands, rails, VMID track, row edges, tap policy) | `src/evtrit/template.py`, `docs/template.md` |
| design documents (written by `evtrit docs` from their sources; the check of their figures and paths) | `docs/src/`, `src/evtrit/docs.py`, `tests/test_docs.py` |
| device primitives (fingered nfet_01v8 / pfet_01v8_hvt / pfet_01v8_lvt, contacts, vias, taps) | `src/evtrit/devices.py` |
| cell compiler (diffusion chains per band, poly, gate contacts, in-cell routing) | `src/evtrit/cellgen.py` |
| router (grid A* with rule-aware spacing, notch checks, rip-up; in cells and between rows) | `src/evtrit/router.py` |
| a cell's layout source | `src/evtrit/cells/<family>.py` (`physical.py`, `binary.py`, `sequential.py`, `ternary.py`) |
| a cell's schematic (a source file, never written from a layout), with each signal pin's levels on its `*.PINLEVELS` line | `src/evtrit/cells/cdl/<cell>.cdl` (ternary design note: `docs/ternary-design.md`); the levels read and held to the cell definition: `src/evtrit/cells/schematic.py`, `tests/test_levels.py` |
| where the sources come from (the marks of an extraction, the wording scan, the checkout before and after a run) | `src/evtrit/provenance.py`, `tests/test_provenance.py` |
| a cell's Verilog model (ternary pins in the 2-bit ABI) | `src/evtrit/cells/verilog/<cell>.v` |
| a cell's bench | `src/evtrit/bench/logic.py` (binary), `ternary.py` (ternary, shifters, clamp), `sequential.py` (dff) |
| decoding windows and pass marks (one place) | `src/evtrit/bench/levels.py` |
| every gate at its edge (a case just past its limit fails, one just inside passes) | `tests/test_gate_edges.py` (windows, marks, verdicts over corners, structures, STA slack, lib/ bytes), `tests/test_signoff_edges.py` (DRC rules in both decks, netgen's W tolerance), `tests/test_libcheck.py` (Liberty tolerances) |
| every worst, least or greatest value that is judged, reported or written to the Liberty keeps the worse of unequal items, in either order | `tests/test_dc_window.py` (DC window over its sweeps, state 0, shifter swing, the ternary table), `tests/test_worst_charlib.py` and `tests/test_worst_charlib_dff.py` (table entries over edges and side vectors, max_capacitance, leakage, pin capacitance, the flip-flop's energies and setup/hold), `tests/test_worst_libcheck.py` (the checker's own worst values and reports), `tests/test_worst_reported.py` (kit comparison, structures, pad driver, XOR, verdicts over rows, corners and cells) |
| characterizer (one module per measured quantity: delay, power, capacitance, leakage, limits, constraints) | `src/evtrit/charlib/` (definitions in its `__init__.py`, printed in every Liberty header) |
| Liberty writer | `src/evtrit/views/liberty.py` |
| independent Liberty checker (own reader, decks and measurements; imports nothing of the characterizer) | `src/evtrit/libcheck/`, `tests/test_libcheck.py`, `tests/test_libcheck_declared.py`, `reports/libcheck.md` |
| kit comparison | `src/evtrit/bench/compare.py`, `reports/compare.md` |
| verification wrappers (one per tool) | `src/evtrit/verify/{magic_drc,klayout_drc,extract,lvs,spice,xor}.py` |
| views | `src/evtrit/views/{lef,verilog,liberty,render}.py` |
| per-cell flow and parallel runner; abutment array | `src/evtrit/flow.py`, `src/evtrit/abut.py` |
| P&R block (OpenROAD scripts, block netlist) | `src/evtrit/block.py`, `flow/openroad/`, `tests/cases/block.v` |
| routing benchmark (gcd, ours beside the kit's), Yosys synthesis onto our Liberty and its proof against the RTL | `src/evtrit/routebench.py`, `flow/yosys/synth.tcl`, `flow/yosys/equiv.tcl`, `reports/routing.md` |
| routability of the cells (VMID track, met1 on the track grid, pin crossings) | `tests/test_routability.py`, `docs/template.md` ("In-cell routing and pins") |
| figures not yet met (the one list) | `reports/not-yet-met.md` |
| test structures, macro, bring-up sheet | `src/evtrit/structures/` |
| the landing check | `src/evtrit/landing.py` |
| damaged cases (test inputs we write; the block flow's planted faults as patches of a copy of its scripts) | `tests/cases/`, `tests/cases/flow_faults/` |
| damaged cases taken from the shared set (a Liberty with two interior entries off by 2x; three Liberty copies with one cell's logic written wrong; four schematics with two ports swapped; two DC sweeps of a shifter, one at 9.90 % noise margin; the library LEF with two pin names traded) | `tests/fixtures/` |

## Cells

From the last `make test` (`evtrit readme` writes this table). DRC: each cell between tap
groups (VDD, VSS and VMID-well taps), Magic `drc(full)` and the kit's `sky130A_mr.drc` with
feol and beol. LVS: netgen with the kit's setup against the cell's schematic (`cells/cdl/`),
unique match and no property errors, and the port order: netgen pairs ports by name, so
`verify/lvs.py` also holds the schematic's `.subckt` line and the extracted layout's to the cell's
declared order (its signal pins as defined, then VDD, VSS, VMID; the order its Verilog model
declares and every netlist of ours instantiates by). The abutment array's, the structures', the
macro's and the block's LVS hold every cell schematic they include to the same order. PEX tt / ss: the Magic-extracted netlist (R, C) at tt_025C_1v80 and
ss_100C_1v60 over every input value against the Verilog model, decoded through the windows of
`bench/levels.py` (binary 0 <= 0.2 VDD, 1 >= 0.8 VDD; ternary T <= 0.2 VDD, 0 within 0.1 VDD of
VMID, +1 >= 0.8 VDD); ternary cells also noise margin >= 10 % VDD and state 0 within 9.51 mV of
VMID, shifters full swing within 10 mV of the rails from their sub-rail input (a shifter whose
inputs all swing VSS..VDD fails: it would be tested as a buffer); ties, decap, fill and taps a
stated DC test. Every bench drives and decodes a pin at the levels of the cell definition
(`CellDef.levels`: ternary VSS, VMID, VDD; a sub-rail input VSS..VMID or VMID..VDD; else
VSS..VDD), and a cell fails unless these are the levels its schematic states on its
`*.PINLEVELS` line (e.g. `*.PINLEVELS A=VSS,VMID Y=VSS,VDD` for ls_lo2full; every signal pin
must have one); `evtrit liberty` refuses such a cell, and the independent Liberty checker reads
its levels from the schematic alone.
Each figure judged is the worst of what was measured: a state's noise margin the least of the up
and down sweeps (the sub-rail cells have hysteresis), the state-0 offset the greatest of the rows,
a shifter's swing its highest low and lowest high output, the clamp's follow error the greater of
its sweeps; `tests/test_dc_window.py` feeds each selection unequal items in both orders (with the
shared case of two sweeps whose margins are 9.90 % and 21.83 %: it must fail at 9.90 %).
abut: the abutment array (every placeable ordered pair, alternate rows flipped) clean in both
DRC decks and LVS. Liberty: every entry of the cell at tt and ss within the independent
checker's tolerances (below, "Liberty"). XOR: no sky130_fd_sc_hd cell of the same width equal to or contained in
the cell. block: the cell placed and routed by OpenROAD in `tests/cases/block.v`, whose merged
GDS is DRC-clean in both tools and LVS-matched. LEF (pytest, `views/lef.py` `check_against_gds`):
each LEF pin rectangle is a drawn pin shape of the cell's GDS whose conductor (joined from poly
up to met2) carries that pin's label and no other, and every drawn pin shape is in the LEF; the
GDS labels are the truth, as LVS and the Verilog model name the pins by them (a LEF with two pin
names traded is reported on both pins).

<!-- cells:begin -->
| cell | family | sites | area um2 | DRC Magic | DRC KLayout | LVS | PEX tt | PEX ss | abut | Liberty | XOR | block |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tap_vdd | taps | 2 | 5.00 | pass | pass | pass (pins; no devices) | pass | pass | pass | pass | pass | pass |
| tap_vss | taps | 2 | 5.00 | pass | pass | pass (pins; no devices) | pass | pass | pass | pass | pass | pass |
| tap_vmid | taps | 2 | 5.00 | pass | pass | pass (pins; no devices) | pass | pass | pass | pass | pass | pass |
| fill_1 | fill | 1 | 2.50 | pass | pass | pass (pins; no devices) | pass | pass | pass | pass | pass | pass |
| fill_2 | fill | 2 | 5.00 | pass | pass | pass (pins; no devices) | pass | pass | pass | pass | pass | pass |
| fill_4 | fill | 4 | 10.01 | pass | pass | pass (pins; no devices) | pass | pass | pass | pass | pass | pass |
| decap | fill | 5 | 12.51 | pass | pass | pass | pass | pass | pass | pass | pass | pass |
| tiehi | ties | 3 | 7.51 | pass | pass | pass | pass | pass | pass | pass | pass | pass |
| tielo | ties | 3 | 7.51 | pass | pass | pass | pass | pass | pass | pass | pass | pass |
| tiemid | ties | 7 | 17.52 | pass | pass | pass | pass | pass | pass | pass | pass | pass |
| inv_x1 | drive | 3 | 7.51 | pass | pass | pass | pass | pass | pass | pass | pass | pass |
| inv_x4 | drive | 6 | 15.01 | pass | pass | pass | pass | pass | pass | pass | pass | pass |
| inv_x8 | drive | 8 | 20.02 | pass | pass | pass | pass | pass | pass | pass | pass | pass |
| inv_x16 | drive | 12 | 30.03 | pass | pass | pass | pass | pass | pass | pass | pass | pass |
| buf_x4 | drive | 8 | 20.02 | pass | pass | pass | pass | pass | pass | pass | pass | pass |
| buf_x8 | drive | 10 | 25.02 | pass | pass | pass | pass | pass | pass | pass | pass | pass |
| nand2_x1 | addressing | 4 | 10.01 | pass | pass | pass | pass | pass | pass | pass | pass | pass |
| nor2_x1 | addressing | 4 | 10.01 | pass | pass | pass | pass | pass | pass | pass | pass | pass |
| tgate | addressing | 3 | 7.51 | pass | pass | pass | pass | pass | pass | pass | pass | pass |
| iso_clamplo | isolation | 5 | 12.51 | pass | pass | pass | pass | pass | pass | pass | pass | pass |
| dff_x1 | sequential | 20 | 50.05 | pass | pass | pass | pass | pass | pass | pass | pass | pass |
| sti | ternary | 29 | 72.57 | pass | pass | pass | pass | pass | pass | pass | pass | pass |
| sti_subrail | ternary | 48 | 120.12 | pass | pass | pass | pass | pass | pass | pass | pass | pass |
| nti | ternary | 5 | 12.51 | pass | pass | pass | pass | pass | pass | pass | pass | pass |
| pti | ternary | 11 | 27.53 | pass | pass | pass | pass | pass | pass | pass | pass | pass |
| ls_dcvs | shifters | 14 | 35.03 | pass | pass | pass | pass | pass | pass | pass | pass | pass |
| ls_lo2full | shifters | 13 | 32.53 | pass | pass | pass | pass | pass | pass | pass | pass | pass |
| ls_hi2full | shifters | 21 | 52.55 | pass | pass | pass | pass | pass | pass | pass | pass | pass |
| tclamp0 | isolation | 12 | 30.03 | pass | pass | pass | pass | pass | pass | pass | pass | pass |

Last landing check: 2026-12-19 00:08 UTC, PASS, 24.5 min wall with 2 jobs on 2 cores (stages: unit 1225 s, ring 246 s, cells 204 s, abut 84 s, views 698 s, libcheck 405 s, xor 16 s; unit and ring run beside the others); damaged cases caught 83/83; unit tests 2635/2635.

Rings of the landing check (5 stages, extracted, pad load): sti_subrail tt 36.95 MHz -0.02..1.81 V (OUT 9.239 MHz, every divider and OUT within 5 %), ss 19.36 MHz -0.01..1.61 V (OUT 4.842 MHz, every divider and OUT within 5 %); sti tt 99.37 MHz -0.02..1.83 V (OUT 12.44 MHz, every divider and OUT within 5 %), ss 58.83 MHz -0.02..1.62 V (OUT 7.353 MHz, every divider and OUT within 5 %).
<!-- cells:end -->

### Ternary cells (evtrit sim, extracted, tt / ss)

Reports per cell in `reports/sim/<cell>.sim.md` (definitions of the noise margins there and in
`src/evtrit/bench/ternary.py`; each state's margin is the least of the up and down sweeps, the
table's the least of the states).

<!-- sim:begin -->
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
<!-- sim:end -->

### Beside sky130_fd_sc_hd

<!-- kit:begin -->
| ours | kit (sky130_fd_sc_hd__) | area um2 ours / kit | FO4 delay rise / fall ps, ours (kit) | 15 fF delay rise / fall ps, ours (kit) | energy per transition at 15 fF fJ, ours (kit) | leakage pW, ours (kit) |
|---|---|---|---|---|---|---|
| inv_x1 | inv_1 | 7.51 / 3.75 | 127 / 60 (117 / 55) | 159 / 81 (158 / 78) | 3.6 (3.8) | 1.5 (1.5) |
| inv_x4 | inv_4 | 15.01 / 6.26 | 116 / 55 (120 / 55) | 70 / 40 (69 / 39) | 11.6 (11.5) | 4.3 (5.8) |
| inv_x8 | inv_8 | 20.02 / 11.26 | 116 / 56 (120 / 55) | 53 / 33 (53 / 31) | 20.0 (22.3) | 8.6 (11.6) |
| inv_x16 | inv_16 | 30.03 / 20.02 | 118 / 57 (124 / 55) | 46 / 29 (45 / 27) | 37.2 (40.1) | 14.2 (23.3) |
| buf_x4 | buf_4 | 20.02 / 7.51 | 118 / 154 (111 / 150) | 129 / 163 (125 / 161) | 28.0 (26.7) | 5.8 (7.4) |
| buf_x8 | buf_8 | 25.02 / 15.01 | 111 / 134 (110 / 130) | 98 / 127 (96 / 123) | 54.1 (55.3) | 11.5 (16.1) |
| nand2_x1 | nand2_1 | 10.01 / 3.75 | 130 / 88 (134 / 89) | 173 / 127 (173 / 124) | 5.0 (5.5) | 1.5 (1.5) |
| nor2_x1 | nor2_1 | 10.01 / 3.75 | 240 / 64 (242 / 63) | 320 / 88 (315 / 84) | 5.5 (5.5) | 1.5 (1.5) |
| iso_clamplo | lpflow_inputiso0p_1 | 12.51 / 7.51 | 245 / 124 (227 / 183) | 284 / 144 (297 / 221) | 10.1 (11.9) | 2.8 (6.2) |
| ls_lo2full | lpflow_lsbuf_lh_isowell_tap_1 | 32.53 / 35.03 | - (15 fF only) | 785 / 1656 (1675 / -) | 31.3 (-) | 4206.4 (6.3) |
| ls_hi2full | lpflow_lsbuf_lh_hl_isowell_tap_1 | 52.55 / 35.03 | - (15 fF only) | 1858 / 1268 (1675 / -) | 43.0 (-) | 7748.8 (6.3) |
| ls_dcvs | lpflow_lsbuf_lh_isowell_tap_1 | 35.03 / 35.03 | - (15 fF only) | - / 157 (1675 / -) | - (-) | 3.2 (6.3) |

Corner tt_025C_1v80; bench and method in `reports/compare.md` (both sides extracted by the same Magic flow, one ngspice session per pair). `-`: the edge did not complete in the window.
<!-- kit:end -->

Where we lose:
* **Area**, by 1.5x to 2.7x on the binary cells: our template is twice the kit's height
  (16 tracks, 5.44 um, for the VMID well band that every cell carries) and our small cells
  are not folded to the kit's density.
* **Delay** at equal drive (15 fF) is within 8 % of the kit's on every binary cell and arc (both
  sides through the same extracted bench, tt and ss). At FO4, inv_x1 is 8 % (rise) to 11 %
  (fall) slower than inv_1 and buf_x4 rises 6 % slower: their input contacts grew for the P&R
  router (a second gate contact, pads on the x tracks), 2.89 fF against the kit's 2.61 (inv_x1)
  and 2.84 against 2.48 (buf_x4), so four copies load the output more. Energy per transition at
  15 fF is within 10 % (buf_x4 +5 %); at FO4 inv_x1 and buf_x4 spend 8 % more and iso_clamplo
  22 % more; leakage is equal or lower except iso_clamplo at ss (+32 %). iso_clamplo rises 8 %
  slower at FO4 and falls 33 % faster.
* **Level shifters**: the kit's lpflow shifters, run from a 0.9 V low supply (our VMID), complete
  their rising edge in 1.7 ns and not their falling edge within 8 ns; ours complete both
  (ls_lo2full 0.79 / 1.66 ns, ls_hi2full 1.86 / 1.27 ns at 15 fF). But ls_lo2full and ls_hi2full
  leak 4.2 nW and 7.7 nW against the kit's 6 pW: their sub-rail input stages conduct in one state
  by design (the DCVS shifter, 3 pW, does not). ls_dcvs's rising output (2.80 ns in the Liberty
  table, slew 0.13 ns, 14 fF) does not settle within the compare bench's 8 ns window to the
  bench's criterion, and is shown as `-`.

## Liberty

`lib/evtrit__tt_025C_1v80.lib` and `lib/evtrit__ss_100C_1v60.lib`, characterized by ngspice on
each cell's Magic-extracted netlist (R and C) by `src/evtrit/charlib/`; the definitions are
stated once, in `src/evtrit/charlib/__init__.py`, and printed in every Liberty header. In short:
delay 50 % to 50 % and transition 20-80 % of each transition's own swing (ternary pins between
the two levels), each table the worst over every transition and sensitizing state; internal
energy = the energy of the copy's sources (VDD, VMID and the inputs held constant) from the
input edge until the output has settled within 1 %, minus their static power at the operating
point of the state before and after the input's 50 % point, minus the load's energy from the
source of its final level, C (V_end - V_start) V_final, except on a pass-gate edge (tgate and
tclamp0 A -> Y, measured: the switching input delivers the load's charge), where power tools
count the load's energy as the output net's switching power; leakage = the power dissipated in
the cell, summed over every source (VDD, VMID and the input drivers: tclamp0 with A = +1 burns
1.5 nW at tt, delivered by A into VMID), cell_leakage_power their mean over the states;
max_capacitance = the load where the worst output transition at the largest input slew reaches
1.5 ns, clamped to the table (sti at tt and ss and ls_dcvs at ss get the smallest load, 0.5 fF:
at 1.2 ns input slew their output is slower than 1.5 ns at any load); ls_dcvs's B is always not
A: function "A" and `pin_opposite`.

Negative internal energies, and why they are physical: the fall of an inverting output (inv,
nor2, nti, pti; inv_x1 about -0.0007 pJ, inv_x16 down to -0.03 pJ at tt), where the rising
input pushes the PMOS channel and overlap charge back into VDD, which the next rise draws again
(in rise_power); and the rise of a pass-gate edge (tgate -0.0063 pJ, tclamp0 -0.0078 pJ at tt),
where the on NMOS channel's charge returns to its gate's driver (EN) as the passed level rises
and is drawn again at the fall. At every such point rise + fall is positive (about 0 for a pass
gate, which burns nothing of its own): `tests/test_liberty.py::test_signs_of_committed_library`
checks it (within 1 % of the larger entry), and the independent checker measures the same
negative values. No leakage or max_capacitance is negative.

The independent checker (`src/evtrit/libcheck/`, run by the landing check on the committed
`lib/`) shares nothing with the characterizer but the extracted netlist and the kit's models:
its own Liberty reader (the `liberty-parser` package), its own corner header taken from the
Liberty, its own decks with ngspice `.meas` measurements, its own DC decisions of the
sensitizing states, timing senses and three-state outputs. It holds to the cell what the Liberty
states beside its tables (`src/evtrit/libcheck/declared.py`; the synthesizer maps logic by these,
so a wrong one builds wrong logic while every timing number stays right): each output's
`function` and `three_state` against the level measured at DC in every legal input state (a
floating output is high impedance; read by `liberty-parser`'s expression parser, so a function
written differently but meaning the same passes), none for a cell with a ternary pin; each
`pin_opposite` pair complementary in every legal state; the flip-flop's `ff` group and Q's
function run as Liberty defines them over a 13-step sequence of D and CLK simulated on the cell
(captures on the rising edge, D moved while CLK is high and low, falling edges with D != Q), and
the pins marked `clock` those of `clocked_on`; the signal pins the extracted cell's ports with
their directions; the `pg_pin`s the supplies the cell's devices connect to, with their
`pg_type` and `voltage_name`; each pin's `related_ground_pin` and `related_power_pin` the rails
of its lowest and highest level as the cell's schematic states them (ls_lo2full's A: VSS and
VMID; a library characterized with A at full swing fails on this, its leakage and its tables:
`tests/test_libcheck.py`); and the header: units, delay and
slew thresholds, `slew_derate_from_library` (the checker's own: 50 %, 20-80 %, 1.0),
`default_max_transition` (1.5 ns, spec, Timing setup of the P&R flow), and the corner of the
library's name in its nominal values, operating conditions and `voltage_map`
(`tests/test_libcheck_declared.py`: 72 damaged copies and 12 more edited in the text of a committed file, each caught on its one cell and entry while every other cell passes; 12 copies that state the same differently pass).
For every row cell, tt and ss, and
every arc it simulates every index point of the tables (6 input slews x 5 loads; the flip-flop's
CLK and D energy at the 6 slews, its setup and hold at the 3 x 3 points) plus one interior point
off the grid, and compares every entry of every table with the measurement at its own point: the
points are taken from the Liberty's tables, so an entry without a measurement fails ("not
measured") and a table off the checked index fails ("index"). Every entry x2 and x0.5 is caught
where the change exceeds the tolerance (`tests/test_libcheck.py`, every row cell at tt and ss);
of the 8688 table entries at tt and ss, 118 are so small that twice their value stays inside a
tolerance's absolute floor (117 fall_power entries of at most 0.31 fJ in magnitude, of inv_x1,
iso_clamplo, nand2_x1, nor2_x1 and pti, and inv_x4's cell_fall of 0.3 ps at 1.2 ns input slew
and the smallest load), and 205 so small that half their value does (202 fall_power entries of
at most 0.66 fJ, the cells above and inv_x4; cell_fall of inv_x4, inv_x8 and inv_x16 at 1.2 ns
and the smallest load, between -4 and +0.3 ps, tt): a factor of 2 there is below what the bench
resolves and is not caught. It fails beyond these tolerances (last run, `reports/libcheck.md`):

<!-- libcheck:begin -->
Last run 2026-12-18 13:19 UTC: 29 row cells at tt_025C_1v80, ss_100C_1v60, 10368 points, 0 outside tolerance, 130 s wall with 6 jobs. A point fails when |Liberty - measured| > rel x |measured| + abs (grid: a table index point; off-grid: the interior point, against the table's bilinear interpolation). What the Liberty states beside its tables (function, three_state, ff, pins, supplies, header) must equal the cell exactly.

| entry | tolerance grid / off-grid | points | failed | worst point: error, share of its tolerance (cell, corner, point) |
|---|---|---|---|---|
| capacitance | 3 % + 0.0001 / 3 % + 0.0001 pF | 54 | 0 | +0.62 %, 0.15 of its tolerance (ls_lo2full, ss_100C_1v60, A) |
| cell_fall | 3 % + 0.002 / 8 % + 0.002 ns | 1488 | 0 | +2.42 %, 0.38 of its tolerance (tgate, ss_100C_1v60, A->Y @(0.2 ns, 0.0005 pF)) |
| cell_leakage_power | 5 % + 5e-05 / 5 % + 5e-05 nW | 58 | 0 | +3.05 %, 0.61 of its tolerance (tclamp0, ss_100C_1v60, cell) |
| cell_rise | 3 % + 0.002 / 8 % + 0.002 ns | 1488 | 0 | +3.32 %, 0.55 of its tolerance (tgate, ss_100C_1v60, A->Y @(0.2 ns, 0.0005 pF)) |
| clock | exact | 2 | 0 | pass (dff_x1, tt_025C_1v80, pins marked clock) |
| direction | exact | 98 | 0 | pass (tiehi, tt_025C_1v80, Y) |
| fall_capacitance | 3 % + 0.0001 / 3 % + 0.0001 pF | 54 | 0 | +0.45 %, 0.12 of its tolerance (ls_hi2full, tt_025C_1v80, A) |
| fall_power | 5 % + 0.0003 / 8 % + 0.0003 pJ | 1516 | 0 | -3.18 %, 0.32 of its tolerance (inv_x16, ss_100C_1v60, A->Y @(0.126491 ns, 0.226274 pF)) |
| fall_transition | 4 % + 0.002 / 15 % + 0.002 ns | 1488 | 0 | +10.73 %, 0.64 of its tolerance (tgate, tt_025C_1v80, A->Y @(0.126491 ns, 0.0141421 pF)) |
| ff | exact | 24 | 0 | pass (dff_x1, tt_025C_1v80, Q at step 1 (D=0, CLK=1; ff clocked_on CLK, next_state D; Q IQ)) |
| function | exact | 68 | 0 | pass (tiehi, tt_025C_1v80, Y at no input (1)) |
| header | exact | 42 | 0 | pass (library, tt_025C_1v80, time_unit) |
| hold_rising | capture passes at the table value + tol, fails at - tol; tol = 20 ps + 0.02 x (D + CLK slew) / 40 ps + 0.04 x (...) | 80 | 0 | pass (dff_x1, tt_025C_1v80, fall_constraint @(D 0.01 ns, CLK 0.01 ns) = 0.0021 ns: D at 0.0225 ns passes) |
| leakage_power | 5 % + 5e-05 / 5 % + 5e-05 nW | 88 | 0 | +3.59 %, 0.72 of its tolerance (ls_hi2full, ss_100C_1v60, when !A) |
| leakage_state | 5 % + 5e-05 / 5 % + 5e-05 nW | 36 | 0 | +3.06 %, 0.61 of its tolerance (tclamp0, ss_100C_1v60, state A=1,EN=1) |
| max_capacitance | transition at the largest slew <= 1.5 ns at M / 1.25, >= 1.5 ns at M x 1.25 | 38 | 0 | pass (inv_x1, tt_025C_1v80, Y) |
| pg_pin | exact | 306 | 0 | pass (tap_vdd, tt_025C_1v80, VDD pg_type) |
| pin_opposite | exact | 2 | 0 | pass (ls_dcvs, tt_025C_1v80, A, B) |
| related_pin | exact | 196 | 0 | pass (tiehi, tt_025C_1v80, Y related_ground_pin) |
| rise_capacitance | 3 % + 0.0001 / 3 % + 0.0001 pF | 54 | 0 | +0.92 %, 0.22 of its tolerance (ls_lo2full, ss_100C_1v60, A) |
| rise_power | 5 % + 0.0003 / 8 % + 0.0003 pJ | 1516 | 0 | +2.52 %, 0.15 of its tolerance (dff_x1, tt_025C_1v80, D pin @(0.2 ns)) |
| rise_transition | 4 % + 0.002 / 15 % + 0.002 ns | 1488 | 0 | -3.36 %, 0.47 of its tolerance (inv_x1, ss_100C_1v60, A->Y @(0.2 ns, 0.0005 pF)) |
| setup_rising | capture passes at the table value + tol, fails at - tol; tol = 20 ps + 0.02 x (D + CLK slew) / 40 ps + 0.04 x (...) | 80 | 0 | pass (dff_x1, tt_025C_1v80, fall_constraint @(D 0.01 ns, CLK 0.01 ns) = 0.1041 ns: D at 0.1245 ns passes) |
| three_state | exact | 8 | 0 | pass (tgate, tt_025C_1v80, Y at A=0,EN=0,ENB=1 (ENB)) |
| timing_sense | exact | 48 | 0 | pass (inv_x1, tt_025C_1v80, A->Y) |
| timing_type | exact | 48 | 0 | pass (inv_x1, tt_025C_1v80, A->Y) |
<!-- libcheck:end -->

## Routing in a real block

The gcd design of OpenROAD-flow-scripts (`$FLOW_HOME/designs/src/gcd/gcd.v`, read at run time),
synthesized by Yosys onto our Liberty (`flow/yosys/synth.tcl`: binary cells only, ports split to
scalars, no `assign` left; every synthesis then proves its netlist computes the RTL,
`flow/yosys/equiv.tcl`: Yosys `miter -equiv` and `sat` over every input sequence of 6 clock
cycles from an unknown state, the netlist on the cells' own Verilog models, so a function the
Liberty gets wrong fails synthesis; the proof is bounded: a difference first visible after 6
cycles is not seen, `tests/test_routebench.py`) and placed and routed by our flow, beside the kit's own gcd on
sky130hd through OpenROAD-flow-scripts, on the same cores (`make routebench`,
`reports/routing.md`):

<!-- routing:begin -->
| | floorplan -> routed | detailed route | violations per iteration | cells |
|---|---|---|---|---|
| ours (evtrit) | 69.0 s | 68.5 s | [97, 20, 28, 0] | 507 |
| kit (sky130hd) | 259.4 s | 116.7 s | [154, 112, 116, 20, 0] | 223 |

Ratio ours / kit: 0.27 (floorplan -> routed), 0.59 (detailed route). Ours: 2430 instances with taps and fill, die 166.52 x 130.56 um; detailed-route violations 0; Magic DRC 0, KLayout DRC 0, LVS gcd: unique match (507 devices, 546 nets).
Measured 2026-12-16 on 2 cores (CPUs 6,7 of an 8-core machine whose other cores ran the landing
check); the kit's figure includes what our flow does not run (clock-tree synthesis, timing repair
against its 1.1 ns clock). On the cells' earlier layout (a VMID line across every cell) gcd did
not route: seven detailed-route iterations left 744, 638, 627, 395, 262, 223 and 187 violations
before the wall-clock guard stopped the run.
<!-- routing:end -->

The landing check's every-cell test block (`tests/cases/block.v`, 229 instances) on the same 2
cores: OpenROAD 37 s before this change (one thread, two runs) and 22 s now (two threads, two
runs; 19 s of it the router's pin access), measured 2026-12-16 beside other work on the machine.

What made it routable: the VMID met2 line no longer crosses every cell (only the cells
that use VMID carry it; a met3 strap of the power grid along each row reaches them by via2), so
met2 is free for vertical wires; in-cell met1 sits on the router's track grid; outputs are on li1
where the cell has room; inputs get a second access point where one fits; OpenROAD runs on the
job's cores, its detailed routing is bounded by an iteration count, and a timer is the
wall-clock guard (its output comes through a pseudo-terminal, line by line).

The flow's scripts (`flow/openroad/`, `flow/yosys/synth.tcl` and `equiv.tcl`) read from the environment only
their inputs (input files, top module, output folder, thread count, the kit's OpenRCX rules),
which `evtrit.block` and `evtrit.routebench` set; every setting of the flow (utilization, tap
pitch, power grid, placement, routing layers and iterations) is a constant in the scripts, and
no other `EVTRIT_` variable of the caller's environment reaches them. The block's power-grid
damaged cases are patches (`tests/cases/flow_faults/`, each opening with "DELIBERATE TEST
FAULT") that the tests apply to a copy of `flow/openroad/`; the shipped scripts carry no switch
that plants a fault.

## Not yet met

The one list, `reports/not-yet-met.md` (the landing check prints it at the end of every run and
fails without it; no release is tagged while it holds a row):

<!-- not-yet-met:begin -->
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
<!-- not-yet-met:end -->

## The shuttle macro and bring-up sheet

`evtrit macro` builds every default structure (5-stage sti_subrail and sti rings, one ring per
binary drive cell, tapped chains of ls_lo2full, sti_subrail and inv_x1, a 4x8 addressable array
of sti_subrail with its decoders, and the readout pad driver alone), each DRC-, LVS- and
simulation-checked, and stacks them into `evtrit_macro` with VDD / VSS / VMID straps and boundary
pins, a macro LEF and a labelled floorplan (build/macro_floorplan.png). `make verify` signs off
the whole macro. The sheet (`reports/sheet.md`, `.csv`) gives, for every structure, its pins, how
to enable it and the expected frequency or delay at tt and ss from our own extracted simulation
of that structure; `reports/array_golden.csv` holds every address and input value with its
expected output.

Every ring drives its OUT pin through a dff_x1 ripple divider of as many stages as bring the
ring's tt frequency, estimated from the committed Liberty, to 10 MHz or below (half the pad
driver's measured bandwidth: 2 stages for sti_subrail, 3 for sti, 7 for the binary rings), and
its run holds the whole path from the ring to OUT: every divided output and OUT are measured in
the same extracted run (its last full period: the counter starts from its power-up state, so the first toggles can be partial), none is computed from the ring
frequency, and each must lie within 5 % of the ring frequency / 2^k, with OUT below 0.1 VDD and
above 0.9 VDD into the pad load. A ring's rows are padded with fill, not decap (padded to the
macro's width, a binary ring held 192 decaps and its whole-path run took 78 min at tt against 4
min without them): on silicon the rings have no decap of their own. Supply currents of a ring
are averaged over one period of OUT and include the pad load's charge at OUT's rate.

Structure benches drive VDD / VSS / VMID from ideal sources at the pins: supply nets are
extracted with their capacitance but without resistance networks; every signal net has R and C.
Each row of a structure reaches VMID as in the P&R flow: a met3 strap along the row's middle,
joined to the VMID met4 straps at both row ends, with a via2 onto every cell that carries the
VMID track. The macro is not part of the landing check, but its two 5-stage rings are (the
`ring` stage builds, verifies and simulates them the same way). The whole macro: its 13
structures took 2339 s on 6 cores (2026-12-17, with the rings' whole-path runs; the longest, the
4x8 array, 2318 s), all 13 passing DRC, LVS and their benches; `make verify` on the whole macro:
Magic DRC 0, KLayout deck 0, LVS unique match (174 s). `make all` runs it.

## Notes

* OpenROAD on a pipe block-buffers its output (a time-out checked per printed line fired 1366 s
  late, and the stage progress arrived in one piece at the end): the block flow runs it on a
  pseudo-terminal, so every line arrives as printed, and the wall-clock guard is a timer that
  kills it whether or not it prints. Its work is bounded by counts (`-droute_end_iter`), and it
  runs on the job's cores (`set_thread_count`, from `EVTRIT_JOBS`).
* Hierarchical extraction cannot see a cell that uses VMID left off its row's strap: inside the
  cell the VMID track and the VMID well share the port name, and the extractor joins them through
  the well and tap_vmid. The P&R flow catches it with OpenROAD's power-grid check, the abutment
  array with a geometric check (`abut.vmid_open`); both have damaged cases.

* Field notes we confirmed: KLayout deck silent without feol/beol; Magic ports only from
  pin-purpose shapes; netgen "match" with property errors; extraction order for R and C. A cell
  with no devices (tap, fill) gets "no elements ... Not checked" from netgen: we then compare
  its pin lists. New: ngspice (OpenMP build) runs 2 threads by default, the second mostly
  spinning (40 % more CPU); every run here gets a `.spiceinit` with `set num_threads=1`, written
  whole to a new file renamed onto the old one and only where it differs: a folder's runs start
  beside each other, and a file truncated and then written was read empty now and then (a test
  reads it 20000 times while another process rewrites it 3000 times: 5449 reads came back cut
  short with the old way, none now).
  Magic writes the same parasitic netlist in a different element order from one extraction to
  the next; the characterizer sorts it. Its resistance extraction also sums each node's
  capacitance in single precision in an order that follows its memory addresses, so a node's
  value moves in the sixth digit from run to run and now and then in a printed digit: of 19
  extractions of sti_subrail here, one wrote `A.n2 VSS 0.22341f` for `0.2234f`, and a landing
  check on a checkout at a longer path regenerated sti_subrail's tt Liberty with one rise_power
  entry 0.189305 for 0.189304 (committed `lib/` no longer equal). Every extraction now runs Magic
  without address randomization (`setarch -R`), with the kit's variables alone, in a private
  folder of one path length under /tmp and with relative file names (`verify/run.py`,
  `magic_fixed`): 21 extractions of sti_subrail from different folders, path lengths and
  environments gave the same bytes, and the Liberty regenerated from them equals the committed
  one byte for byte.
* ngspice spent about 8 of every session's 8.4 s loading a section of the kit's combined model
  library (`.lib combined/sky130.lib.spice tt`), almost all of it in the legacy discrete models
  the section also includes (RF devices, vpp capacitors, SONOS and SRAM cells, under
  `combined/corners` and `combined/rescap`), which no cell of ours or of the compared kit cells
  uses. Every bench and the Liberty checker load the section's own parameters and its continuous
  models instead (`pdk.spice_models`: a small file in the system's temporary directory that
  includes the kit's `combined/continuous` files where they lie), in about 0.2 s. Measured: the
  same printed values either way (every cell's DC operating points at tt and ss, 369 values;
  transient runs of inv_x16, buf_x8 at tt and sti_subrail at ss, 1474 values), and the
  regenerated Liberty equals the committed one byte for byte. A legacy device would stop ngspice
  ("unknown subckt").
* Structures (thousands of kit devices): ngspice's load time grows with the square of the device
  count under its default compatibility mode (a 32-stage sti_subrail chain did not finish
  loading in 10 minutes); the kit's spinit settings (`ngbehavior=hsa`, `ng_nomodcheck`) make it
  linear, so the ring and chain benches use them (cells keep the plain `.spiceinit`; on inv_x1
  and sti_subrail the two settings differ by ~1e-17 in the waveforms). The array's DC sweep
  needs gmin stepping at many points under `hsa` (5x slower, measured) and keeps the plain
  one. A long ternary chain fails Newton, gmin and source stepping at its operating point; the
  chain bench goes straight to ngspice's pseudo-transient OP (`optran`). Magic's `extresist ignore` takes one net per command
  (a list keeps only the first): structures get one line per supply.
* Row edges: rows abut flipped, so the template keeps poly, hvtp and lvtn rules across the edge
  by construction (docs/template.md, "Row edges"). The lvtn of an LVT device meets the hvtp
  strip along the row edge edge to edge; neither kit deck checks a spacing between these two
  layers (Magic checks lvtn.9 as LVT-to-HVT channel spacing, 0.74 um, which holds).
* Tap policy: a tap group (tap_vdd, tap_vss, tap_vmid) every 56 sites, at most 50 sites of cells
  between groups; the P&R flow and the abutment array use the same numbers. Pairs wider than 50
  sites together (sti_subrail with anything wider than 2 sites, sti with sti) cannot abut under
  this policy and are listed by `evtrit abut` as unplaceable.
* Slow cells, reported as measured: the sub-rail STI and the shifters switch in nanoseconds
  (their high-impedance sub-rail detectors), so the P&R block is timed at 20 ns.
