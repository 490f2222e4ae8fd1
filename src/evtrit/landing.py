"""The landing check (``make test``, called by ``.ci/run``): everything of spec.md's "Checks on
every landing", in one entry point, with a summary table at the end.

Stages (each a command of this project, its output in build/landing/<stage>.log):

=======  =======================================================================================
unit     pytest: rule table, template, views, the checkers with their damaged cases, the P&R
         block (OpenROAD, OpenSTA, merged GDS through Magic DRC, KLayout and LVS), structures
cells    every cell rebuilt from source: DRC (Magic full, KLayout deck) between taps, LVS,
         extracted simulation against the Verilog model at tt and ss (evtrit check)
abut     the abutment array: both DRC decks, and LVS of the array (evtrit abut)
views    committed lib/ (LEF, stubs, Liberty) equal to freshly regenerated ones (the Liberty
         re-characterized from the extracted cells, evtrit.charlib)
libcheck every entry type of every row cell's Liberty at tt and ss against the independent
         checker's own simulation (evtrit.libcheck), within its stated tolerances
xor      KLayout XOR of diff, poly and met1 of every cell against every same-width
         sky130_fd_sc_hd cell: none equal, none contained
ring     the pass mark "a 5-stage STI ring built from extracted cells oscillates rail to rail":
         the 5-stage sti_subrail ring (evtrit ro: placed, routed, DRC, LVS, extracted) at tt and
         ss, its tap node below 0.1 and above 0.9 VDD, every divided output and the OUT pin
         toggling in the run within 5 % of the ring / 2^k, OUT below 0.1 and above 0.9 VDD into
         the pad load; the 20T sti ring beside it, reported either way
=======  =======================================================================================

``unit`` and then ``ring`` run beside the others (each is mostly one process); the others run
one after another, each spread over the cores. A stage that fails does not stop the others: the
summary shows all of them, and the exit code is non-zero if anything failed or a damaged case was
not caught. The run ends with the not-yet-met list and fails if the list is missing.

The check also holds that none of the commands its stages run writes a source (a schematic, a
model, a committed view or report): the checkout's files are the same bytes after the stages as
before them, or the check fails naming those that changed, appeared or went (provenance.state;
build/ and the other ignored folders are the stages' own). The commands it does not run (evtrit
macro and make verify, sheet, compare, docs, readme, make routebench) write reports/, docs/ and
README.md by design; no check runs them for this (README, "Where the sources come from").
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
import threading
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from . import pdk, provenance

REPO = Path(__file__).resolve().parents[2]
NOT_YET_MET = REPO / "reports" / "not-yet-met.md"
RING_CELLS = ("sti_subrail", "sti")     # the ring of the pass mark, then the 20T baseline (reported)
LIB_FILES = ("evtrit.lef", "evtrit_blackbox.v", "evtrit__tt_025C_1v80.lib", "evtrit__ss_100C_1v60.lib")

# The damaged copies (spec, Checks on every landing, and those of our own checks) and the tests
# that plant them: each test passes only if its checker catches the damage (file::test, a
# parametrized test counts once per case).
DAMAGED = [
    ("li1 spacing cut below li.3 (Magic and KLayout DRC)", "test_checkers", "test_drc_reports_spacing_cut"),
    ("only contact of a node removed (LVS)", "test_checkers", "test_lvs_catches_removed_contact"),
    ("input swapped for output in a schematic (LVS)", "test_checkers", "test_lvs_catches_swapped_schematic"),
    ("two inputs of an asymmetric cell swapped (LVS)", "test_checkers",
     "test_lvs_catches_asymmetric_inputs_swapped"),
    ("two ports swapped in a cell schematic's .subckt line, the shared case's four cells (LVS port order)",
     "test_checkers", "test_lvs_port_order_case_caught"),
    ("every cell's schematic with each two ports swapped, a port moved, dropped or added, and its layout's "
     "port order reversed (LVS port order)", "test_checkers", "test_port_order_damage_caught"),
    ("a cell drawn with its labels in another order (LVS port order of the layout)", "test_checkers",
     "test_layout_port_order_is_the_label_order"),
    ("a structure's netlist with two ports swapped (LVS port order)", "test_structures",
     "test_structure_port_order_is_checked"),
    ("a cell schematic with two ports swapped, inside the abutment array (LVS port order)", "test_abut",
     "test_cell_schematic_with_ports_swapped_is_caught"),
    ("a cell schematic with two ports swapped, in a structure's netlist (LVS port order)",
     "test_structures", "test_netlist_connects_cells_in_their_declared_port_order"),
    ("a cell schematic with two ports swapped, in the block's netlist (LVS port order)", "test_block",
     "test_schematic_connects_cells_in_their_declared_port_order"),
    ("a Verilog model with two ports swapped (port order of the views)", "test_views",
     "test_verilog_model_declares_the_port_order"),
    ("device size differs: netgen 'match' with property errors (LVS)", "test_checkers",
     "test_lvs_property_errors_are_failures"),
    ("VMID n-well merged into the VDD n-well (LVS)", "test_checkers",
     "test_lvs_catches_vmid_well_merged_into_vdd_well"),
    ("KLayout run without feol/beol (guard)", "test_checkers", "test_klayout_guard_refuses_run_without_feol_beol"),
    ("extraction without R and C (guard)", "test_checkers", "test_extraction_guard_refuses_netlist_without_parasitics"),
    ("sti_subrail VMID gate enable swapped (extracted simulation)", "test_ternary",
     "test_vmid_enable_swapped_fails_simulation"),
    ("noise margin: two sweeps, one at 9.90 % of VDD, given in both orders, the shared case (DC window keeps "
     "the worse)", "test_dc_window", "test_nm_worse_sweep_case_caught"),
    ("noise margin: one state of one sweep just under the mark, the rest above (DC window)", "test_dc_window",
     "test_sti_window_fails_on_one_state_of_one_sweep"),
    ("shifter: one row just short of its rail while another reaches it (full swing)", "test_dc_window",
     "test_shifter_swing_is_its_worst_low_and_worst_high"),
    ("shifter: every input driven VSS..VDD, its sub-rail levels lost, each shifter (full swing from a "
     "sub-rail input)", "test_gate_edges", "test_shifter_driven_from_full_swing_inputs_alone_fails"),
    ("a cell definition with one pin's levels off its schematic's, each pin of each cell in turn, ls_lo2full "
     "without its sub-rail input among them (levels check, characterizer, checker's levels)", "test_levels",
     "test_one_pin_off_its_schematic_is_caught"),
    ("a schematic's levels line leaving out a port, naming another, or with levels that do not read "
     "(levels check)", "test_levels", "test_a_levels_line_that_does_not_read_is_refused"),
    ("Liberty: a shifter characterized with its sub-rail input at full swing (libcheck)", "test_libcheck",
     "test_shifter_characterized_from_a_full_swing_input_caught"),
    ("Liberty: a table entry from the better of two unequal edges, in both orders (characterizer)",
     "test_worst_charlib", "test_table_keeps_the_largest_of_unequal_edges"),
    ("Liberty: the checker's table value from the better of two unequal edges, in both orders (libcheck)",
     "test_worst_libcheck", "test_table_entry_is_the_largest_over_unequal_edges"),
    ("pad driver: one edge never measured, the other reported as its delay (readout)", "test_worst_reported",
     "test_readout_gives_no_worst_of_a_missing_edge"),
    ("LEF pin rectangle moved 5 nm off its drawn shape (LEF check)", "test_views",
     "test_lef_pin_moved_off_its_shape_is_caught"),
    ("LEF: iso_clamplo's pins A and EN with their names traded, the shared case (LEF check against the GDS "
     "labels)", "test_views", "test_lef_pin_names_case_caught"),
    ("LEF: each cell's pins two by two with their names traded, one renamed, one shape handed to another pin "
     "(LEF check against the GDS labels)", "test_views", "test_lef_pin_names_held_to_the_labels"),
    ("GDS: a pin's label lost, a second label on a pin's conductor, a shape not a rectangle; LEF: a pin left "
     "out, a pin group with no rectangle (LEF check)", "test_views", "test_lef_check_reads_the_gds_labels"),
    ("Liberty: negative leakage, max_capacitance, and an energy its pair does not pay back (sign check)",
     "test_liberty", "test_sign_check_catches_negative_entries"),
    ("Liberty: a delay x2 / x0.5, a transition x0.5, a power entry sign-flipped and x2 (libcheck)",
     "test_libcheck", "test_table_damage_caught"),
    ("Liberty: rise and fall tables swapped (libcheck)", "test_libcheck", "test_rise_fall_swapped_caught"),
    ("Liberty: a timing_sense flipped (libcheck)", "test_libcheck", "test_timing_sense_flipped_caught"),
    ("Liberty: leakage x2 (libcheck)", "test_libcheck", "test_leakage_x2_caught"),
    ("Liberty: a pin capacitance x2 (libcheck)", "test_libcheck", "test_pin_capacitance_x2_caught"),
    ("Liberty: max_capacitance x2, x0.5 and negative (libcheck)", "test_libcheck",
     "test_max_capacitance_damage_caught"),
    ("Liberty: setup and hold swapped (libcheck)", "test_libcheck", "test_setup_hold_swapped_caught"),
    ("Liberty: setup and hold x2 (libcheck)", "test_libcheck", "test_setup_hold_x2_caught"),
    ("Liberty: a ternary table from the best instead of the worst transition (libcheck)", "test_libcheck",
     "test_ternary_best_instead_of_worst_caught"),
    ("Liberty: wrong entries the library once held, planted in a good library (libcheck)", "test_libcheck",
     "test_past_wrong_entries_caught"),
    ("Liberty: every entry of every table x2 and x0.5, each at its own point (libcheck comparison)",
     "test_libcheck", "test_every_table_entry_meets_a_measurement"),
    ("Liberty: two interior table entries off by a factor of 2, the shared damaged case (libcheck)",
     "test_libcheck", "test_untested_point_case_caught"),
    ("Liberty: one cell's function (and three_state) written wrong, the shared damaged case (libcheck)",
     "test_libcheck", "test_function_case_caught"),
    ("Liberty: a function, three_state, flip-flop group, pin, direction, supply, related rail or header "
     "entry wrong, each on one cell (libcheck)", "test_libcheck_declared", "test_damage_caught"),
    ("Liberty: each such attribute wrong in the text of a committed file (libcheck reader)",
     "test_libcheck_declared", "test_written_attribute_is_read_and_checked"),
    ("a synthesized block on a Liberty whose NAND says NOR (function proof)", "test_routebench",
     "test_a_function_the_liberty_gets_wrong_fails_synthesis"),
    ("a synthesized gcd with one gate or one wire wrong (function proof)", "test_routebench",
     "test_a_wrong_gate_in_the_netlist_fails_the_proof"),
    ("Liberty: a timing, energy or setup/hold table off the checked index (libcheck)", "test_libcheck",
     "test_table_off_the_checked_index_is_caught"),
    ("Liberty checker importing the characterizer (import check)", "test_libcheck",
     "test_a_characterizer_import_in_the_checker_is_caught"),
    ("cell met2 on a rail, under the power grid's vias", "test_foundation", "test_met2_on_a_rail_is_caught"),
    ("kit cell copied under our name (XOR)", "test_xor", "test_kit_copy_at_origin_is_equal"),
    ("kit cell hidden in half of a cell (XOR)", "test_xor", "test_kit_copy_hidden_in_half_is_contained"),
    ("ring: one divided output not toggling in the run, or off its ring / 2^k by just over 5 % (ring pass mark)",
     "test_gate_edges", "test_divider_ratio_at_its_tolerance"),
    ("ring: the OUT pin not toggling, off its rate, or short of a rail into the pad load (ring pass mark)",
     "test_gate_edges", "test_out_pin_at_its_marks"),
    ("routed structure: via removed (router check and LVS)", "test_structures", "test_removed_via_is_caught"),
    ("routed structure: wire onto another net (router check and LVS)", "test_structures",
     "test_wire_moved_onto_another_net_is_caught"),
    ("routed block: metal below width (both DRC decks)", "test_block", "test_damaged_block_drc"),
    ("routed block: pins shorted (LVS)", "test_block", "test_damaged_block_lvs_short"),
    ("routed block: a row's VMID strap left off the grid (power grid check)", "test_block",
     "test_vmid_row_left_open_is_caught"),
    ("routed block: a cell that uses VMID left off its row's strap (power grid check)", "test_block",
     "test_vmid_cell_left_off_its_strap_is_caught"),
    ("abutment array: a cell that uses VMID left off its row's strap (VMID check)", "test_abut",
     "test_vmid_cell_left_off_its_strap_is_caught"),
    ("in-cell met1 off the track grid (grid check)", "test_routability", "test_met1_off_the_grid_is_caught"),
    ("kit pair that is not ours measured as ours (compare bench)", "test_compare", "test_a_pair_that_is_not_one_is_caught"),
    ("abutment array: bridge across a cell boundary (LVS)", "test_abut", "test_bridge_across_boundary_is_caught"),
    ("document: a figure written as a literal in its source (docs check)", "test_docs",
     "test_literal_figure_in_a_source_is_caught"),
    ("document: a figure changed, or a result changed under it (docs check)", "test_docs",
     "test_document_behind_its_figures_is_caught"),
    ("README: a block differing from its committed report (docs check)", "test_docs",
     "test_readme_block_behind_its_report_is_caught"),
    ("document: a folder outside the repository, or a repository file that is not there (docs check)",
     "test_docs", "test_folder_outside_or_missing_file_is_caught"),
    ("document: a device table whose roles leave out or add a device of the schematic (docs check)",
     "test_docs", "test_device_roles_must_name_the_schematic"),
    ("a schematic taken from the layout: the extraction itself, or with one device's diffusion areas "
     "left (LVS)", "test_checkers", "test_lvs_refuses_a_schematic_taken_from_the_layout"),
    ("a schematic with one mark of an extraction: header, areas, device number, node name, bare R or C "
     "(provenance)", "test_provenance", "test_extraction_mark_is_caught"),
    ("a phrase giving the work to a person, in a schematic, a model, a docstring and a page "
     "(wording check)", "test_provenance", "test_attribution_is_caught"),
    ("one file of ours giving the work to a person, among files taken from elsewhere and ignored "
     "(wording check)", "test_provenance", "test_scan_names_the_one_file_that_gives_the_work_to_a_person"),
    ("a file of the checkout changed, added or removed by a run (landing check)", "test_provenance",
     "test_source_guard_names_each_file_a_run_writes"),
    ("a run that moved a file of the checkout, in the landing verdict", "test_provenance",
     "test_landing_fails_on_a_moved_file"),
    ("the checkout read as a clone of another user and as a copy without git's records: its "
     "sources, not build/ or .venv/ (landing check, wording check)", "test_provenance",
     "test_the_checkout_is_its_sources_in_every_form"),
    ("a commit message giving the work to a person, in a clone of another user (wording check)",
     "test_provenance", "test_a_commit_message_is_read_from_a_clone_of_another_user"),
    ("the kit named nokit, or no kit root, for every command that reads the kit: one line, exit 2, "
     "no folder or file (kit check)", "test_kit", "test_a_wrong_kit_costs_one_line_and_no_file"),
    ("a kit without one of the files evtrit reads, each in turn (kit check)", "test_kit",
     "test_the_kit_check_names_the_one_missing_file"),
    ("a kit root that is empty, not a folder or without the kit; a kit that is not sky130A (kit check)",
     "test_kit", "test_the_kit_check_names_what_is_wrong"),
    ("a kit file that reads wrong: layer properties without a layer (evtrit cell leaves no folder)",
     "test_kit", "test_a_kit_file_that_reads_wrong_costs_one_line_and_no_file"),
]


class Stage:
    def __init__(self, name: str, cmds: list[list[str]], log: Path, env: dict, keep_going: bool = False):
        """``keep_going``: run every command even after one fails (the stage fails either way)."""
        self.name, self.cmds, self.log, self.env, self.keep_going = name, cmds, log, env, keep_going
        self.rc: int | None = None
        self.seconds = 0.0
        self.out = ""

    def run(self) -> None:
        t0 = time.time()
        lines = []
        with open(self.log, "w") as f:
            for cmd in self.cmds:
                f.write(f"$ {' '.join(cmd)}\n")
                f.flush()
                p = subprocess.Popen(cmd, cwd=REPO, env=self.env, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, bufsize=1)
                for ln in p.stdout:
                    f.write(ln)
                    f.flush()
                    lines.append(ln)
                    print(f"[{self.name} {time.time() - t0:5.0f}s] {ln.rstrip()}", flush=True)
                rc = p.wait()
                self.rc = rc if not self.rc else self.rc
                if self.rc != 0 and not self.keep_going:
                    break
        self.out = "".join(lines)
        self.seconds = time.time() - t0


def stages(jobs: int, build: Path) -> tuple[list[Stage], list[Stage]]:
    """(the stages run one after another beside the chain, the chain)."""
    py = sys.executable
    land = build / "landing"
    env = dict(os.environ, EVTRIT_JOBS=str(jobs), PYTHONUNBUFFERED="1",
               EVTRIT_BLOCK_DIR=str((land / "block").resolve()))
    # the abut stage runs the abutment array's check (abut.check on every cell: both DRC decks
    # and LVS) and gates the landing on it; its unit test twin is left to `make unit`
    unit = Stage("unit", [[py, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests",
                           "--deselect", "tests/test_abut.py::test_array_is_clean",
                           f"--junitxml={land / 'unit.xml'}"]], land / "unit.log", env)
    regen = build / "lib_regen"
    chain = [
        Stage("cells", [[py, "-m", "evtrit.cli", "check", "-j", str(jobs), "--build", str(build)]],
              land / "cells.log", env),
        Stage("abut", [[py, "-m", "evtrit.cli", "abut", "--build", str(build)]], land / "abut.log", env),
        Stage("views", [[py, "-m", "evtrit.cli", "library", "--out", str(regen)],
                        [py, "-m", "evtrit.cli", "liberty", "-j", str(jobs), "--out", str(regen),
                         "--build", str(build / "charlib")]], land / "views.log", env),
        Stage("libcheck", [[py, "-m", "evtrit.libcheck", "--lib", str(REPO / "lib"), "-j", str(jobs),
                            "--build", str(build / "libcheck"), "--report", str(land / "libcheck.json")]],
              land / "libcheck.log", env),
        Stage("xor", [[py, "-m", "evtrit.verify.xor", "--workdir", str(build / "xor"), "-j", str(jobs)]],
              land / "xor.log", env),
    ]
    ring = Stage("ring", [[py, "-m", "evtrit.cli", "ro", "--cell", c, "--stages", "5", "--out", str(build / "ring")]
                          for c in RING_CELLS], land / "ring.log", env, keep_going=True)
    return [unit, ring], chain


def views_equal(build: Path) -> dict[str, bool]:
    regen = build / "lib_regen"
    return {f: (regen / f).exists() and (regen / f).read_bytes() == (REPO / "lib" / f).read_bytes()
            for f in LIB_FILES}


def checkout_verdict(moved: list[str]) -> tuple[str, bool]:
    """The summary's line on the checkout after the run, and whether it holds (nothing moved)."""
    head = "checkout unchanged by the run (no command writes a source): "
    if not moved:
        return head + _mark(True), True
    return head + f"FAIL, {len(moved)} file(s): {', '.join(moved[:10])}" + (" ..." if len(moved) > 10 else ""), False


def junit(path: Path) -> dict[tuple[str, str], list[bool]]:
    """(module, test name without parameters) -> pass/fail of each case."""
    out: dict[tuple[str, str], list[bool]] = {}
    if not path.exists():
        return out
    for tc in ET.parse(path).getroot().iter("testcase"):
        mod = tc.get("classname", "").split(".")[-1]
        name = re.sub(r"\[.*\]$", "", tc.get("name", ""))
        bad = any(ch.tag in ("failure", "error", "skipped") for ch in tc)
        out.setdefault((mod, name), []).append(not bad)
    return out


def _mark(v) -> str:
    return "-" if v is None else ("pass" if v else "FAIL")


def not_yet_met(path: Path) -> str | None:
    """The not-yet-met list as the landing check prints it last, or None where it is missing."""
    return path.read_text().rstrip() if path.is_file() else None


def ring_lines(build: Path) -> tuple[list[str], dict, bool]:
    """The ring pass mark from the ring stage's records: (lines, JSON-able figures, pass)."""
    L, out, ok = ["rings (5 stages, extracted, evtrit ro): pass mark on sti_subrail; 20T sti reported"], {}, True
    for cell in RING_CELLS:
        f = build / "ring" / f"ro_{cell}_5" / "result.json"
        rec = json.loads(f.read_text()) if f.exists() else {}
        corners = rec.get("sim", {}).get("corners", {})
        out[cell] = {k: {x: v.get(x) for x in ("f_MHz", "vmin", "vmax", "rail_to_rail", "divider_ok", "out_ok",
                                               "f_out_MHz")}
                     for k, v in corners.items()}
        gated = cell == RING_CELLS[0]
        verdict = ("pass" if rec.get("ok") else "FAIL") if gated else "reported"
        ok &= bool(rec.get("ok")) or not gated
        if not rec:
            L.append(f"  {cell:12} no record ({f})")
            continue
        L.append(f"  {cell:12} {verdict:8} " + "; ".join(
            f"{k}: " + (f"{v['f_MHz']:.2f} MHz, {v['vmin']:.3f}..{v['vmax']:.3f} V, "
                        f"{'rail to rail' if v['rail_to_rail'] else 'NOT rail to rail'}, "
                        f"dividers {'ok' if v['divider_ok'] else 'off'}, OUT "
                        f"{'ok' if v.get('out_ok') else 'off'}" if v.get("f_MHz") else
                        f"no oscillation ({v.get('vmin') or 0:.3f}..{v.get('vmax') or 0:.3f} V)")
            for k, v in corners.items()) + ("" if corners else f" {rec.get('error', 'no simulation')}"))
    return L, out, ok


def record_why(r: dict) -> str:
    """Why a cell's record of the cells stage is not ok: the terms of its verdict that fail (its
    levels among them, which the table has no column for), or the error that stopped it."""
    from . import flow
    if not r:
        return "none"
    if r.get("error"):
        return r["error"].splitlines()[0][:200]
    return "not ok: " + ", ".join(flow.failing(r, ["tt_025C_1v80", "ss_100C_1v60"]))


def summary(build: Path, beside: list[Stage], chain: list[Stage], wall: float,
            moved: list[str]) -> tuple[str, bool, list[str]]:
    """The summary table, the verdict and the terms that failed it (one short line each);
    ``moved``: the checkout's files the stages changed."""
    from . import cells
    land = build / "landing"
    why: list[str] = []

    def term(holds: bool, what: str) -> bool:
        if not holds:
            why.append(what)
        return holds

    ok = True
    L = []
    # -- cells x checks ---------------------------------------------------------------------------
    recs = {}
    if (build / "status.json").exists():
        recs = {r["cell"]: r for r in json.loads((build / "status.json").read_text())}
    abut = json.loads((build / "abut" / "result.json").read_text()) if (build / "abut" / "result.json").exists() else {}
    lc = next(s for s in chain if s.name == "libcheck")
    libchk: dict[str, list[bool]] = {}
    for m in re.finditer(r"^libcheck (\S+) (\S+): (ok|FAIL)", lc.out, re.M):
        libchk.setdefault(m.group(1), []).append(m.group(3) == "ok")
    xor_st = next(s for s in chain if s.name == "xor")
    xor = {m.group(1): m.group(2) == "ok" for m in re.finditer(r"^(\S+)\s+\d+ sites .*\s(ok|FAIL)\s*$", xor_st.out, re.M)}
    blk = {}
    bj = land / "block" / "block" / "result.json"
    if bj.exists():
        blk = json.loads(bj.read_text())
    masters = blk.get("masters", {})
    head = ["cell", "DRC Magic", "DRC KLayout", "LVS", "PEX tt", "PEX ss", "abut", "Liberty", "XOR", "block"]
    rows = []
    for c in cells.all_cells():
        r = recs.get(c.name, {})
        sim = r.get("sim", {})
        row = [c.name,
               _mark(r["drc_magic"]["count"] == 0) if "drc_magic" in r else "-",
               _mark(r["drc_klayout"]["count"] == 0) if "drc_klayout" in r else "-",
               _mark(r["lvs"]["clean"]) if "lvs" in r else "-",
               _mark(sim.get("tt_025C_1v80", {}).get("ok")), _mark(sim.get("ss_100C_1v60", {}).get("ok")),
               _mark(abut.get("ok")) if abut else "-",
               _mark(len(libchk.get(c.name, [])) == 2 and all(libchk[c.name])) if c.row else "-",
               _mark(xor.get(c.name)),
               (_mark(blk.get("ok")) if c.name in masters else ("FAIL" if blk else "-"))]
        ok &= term(bool(r.get("ok")) and all(v != "FAIL" for v in row[1:]) and "-" not in row[1:7],
                   f"cell {c.name}: " + ", ".join(f"{h} {v}" for h, v in zip(head[1:], row[1:])
                                                  if v == "FAIL" or (v == "-" and h in head[1:7]))
                   + ("" if r.get("ok") else f" (its record: {record_why(r)})"))
        rows.append(row)
    w = [max(len(h), *(len(r[i]) for r in rows)) for i, h in enumerate(head)]
    L.append("landing check: cells x checks")
    L.append("  ".join(h.ljust(w[i]) for i, h in enumerate(head)))
    L += ["  ".join(v.ljust(w[i]) for i, v in enumerate(r)) for r in rows]
    eq = views_equal(build)
    L.append("")
    L.append("committed lib/ equal to regenerated: " + ", ".join(f"{f} {_mark(v)}" for f, v in eq.items()))
    ok &= term(all(eq.values()), "lib/ differs from the regenerated views: "
               + " ".join(f for f, v in eq.items() if not v))
    line, same = checkout_verdict(moved)
    L.append(line)
    ok &= term(same, line)
    if abut:
        L.append(f"abutment array: {abut.get('instances')} instances, Magic {abut['drc_magic']['count']}, "
                 f"KLayout {abut['drc_klayout']['count']}" + (f", LVS {abut['lvs']['summary']}" if 'lvs' in abut else ""))
    if blk:
        L.append(f"block: {_mark(blk.get('ok'))}, {blk.get('instances')} instances, Magic {blk.get('drc_magic', {}).get('count')}, "
                 f"KLayout {blk.get('drc_klayout', {}).get('count')}, {blk.get('lvs', {}).get('summary')}, "
                 f"Liberty {'PLACEHOLDER' if blk.get('placeholder_liberty') else 'lib/'}, "
                 + ", ".join(f"STA {k} WNS {v.get('wns_max')} ns" for k, v in blk.get("sta", {}).items()))
        ok &= term(bool(blk.get("ok")) and not blk.get("placeholder_liberty"), L[-1])
    else:
        L.append("block: no result (the unit stage did not run the block flow)")
        ok = term(False, L[-1])
    from .libcheck.cli import error_text
    lj = land / "libcheck.json"
    libsum = json.loads(lj.read_text()).get("summary", {}) if lj.exists() else {}
    if libsum:
        n = sum(v["points"] for v in libsum.values())
        nf = sum(v["failed"] for v in libsum.values())
        L.append(f"Liberty check (evtrit.libcheck): {n} points, {nf} outside tolerance; "
                 "entry: points, worst disagreement")
        for entry, v in sorted(libsum.items()):
            w = v.get("worst") or {}
            L.append(f"  {entry:22} {v['points']:5}  {error_text(w)}  {w.get('cell')} {w.get('corner')} "
                     f"{w.get('where') or ''}")
    else:
        L.append("Liberty check: no report (the libcheck stage did not run)")
        ok = term(False, L[-1])
    rl, rings, r_ok = ring_lines(build)
    L += [""] + rl
    ok &= term(r_ok, "rings: " + "; ".join(ln.strip() for ln in rl if "FAIL" in ln or "no record" in ln))
    # -- damaged cases ---------------------------------------------------------------------------
    tests = junit(land / "unit.xml")
    L.append("")
    L.append("damaged cases (each must be caught)")
    n_caught = 0
    for what, mod, name in DAMAGED:
        res = tests.get((mod, name))
        state = "NOT RUN" if not res else ("caught" if all(res) else "MISSED")
        n_caught += state == "caught"
        L.append(f"  {state:8} {what}" + (f" ({len(res)} cases)" if res and len(res) > 1 else ""))
    ok &= term(n_caught == len(DAMAGED), f"damaged cases: {len(DAMAGED) - n_caught} of {len(DAMAGED)} not caught")
    n_tests = sum(len(v) for v in tests.values())
    n_pass = sum(sum(v) for v in tests.values())
    L.append(f"  {n_caught}/{len(DAMAGED)} damaged cases caught; unit tests {n_pass}/{n_tests} pass")
    failed = [f"{m}::{n}" for (m, n), v in sorted(tests.items()) if not all(v)]
    if failed:
        why.append(f"unit tests failed ({len(failed)}): " + " ".join(failed[:10]) + (" ..." if len(failed) > 10 else ""))
    if not not_yet_met(NOT_YET_MET):
        L.append(f"\n{NOT_YET_MET} is missing: the landing check fails without its list")
        ok = term(False, f"{NOT_YET_MET} is missing")
    # -- stages ----------------------------------------------------------------------------------
    L.append("")
    L.append("stages (wall time)")
    for s in beside + chain:
        L.append(f"  {s.name:6} {_mark(s.rc == 0) if s.rc is not None else 'not run':8} {s.seconds:7.0f} s   {s.log}")
        ok &= term(s.rc == 0, f"stage {s.name}: " + (f"exit {s.rc}" if s.rc is not None else "not run")
                   + f" ({s.log})")
    L.append(f"  total  {wall:.0f} s on {jobs_str()}; landing check: {'PASS' if ok else 'FAIL'}")
    (land / "summary.json").write_text(json.dumps({
        "head": head, "rows": rows, "ok": ok, "wall_s": round(wall), "jobs": os.environ.get("EVTRIT_JOBS"),
        "cores": cores(), "stages": {s.name: {"ok": s.rc == 0, "seconds": round(s.seconds)} for s in beside + chain},
        "damaged": {"caught": n_caught, "total": len(DAMAGED)}, "unit": [n_pass, n_tests],
        "views_equal": eq, "checkout_changed": moved, "libcheck": libsum, "rings": rings, "block": {k: blk.get(k) for k in ("ok", "instances", "sta", "die_um")} if blk else None,
        "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())}, indent=1))
    return "\n".join(L), ok, why


VERDICT_LINES = 16      # the terms a failed run prints last (the summary above has them all)


def verdict_lines(ok: bool, why: list[str]) -> str:
    """The run's last lines: the verdict and the terms that failed it, the stages, unit tests and
    damaged cases first, at most VERDICT_LINES of them."""
    if ok:
        return "landing check: PASS"
    first = ("stage ", "unit tests", "damaged cases")
    order = sorted(why, key=lambda w: not w.startswith(first))
    more = len(order) - VERDICT_LINES
    return "\n".join([f"landing check: FAIL, {len(why)} term(s) failed (the summary above has each in full):"]
                     + [f"  - {w}" for w in order[:VERDICT_LINES]] + ([f"  ... and {more} more"] if more > 0 else []))


def cores() -> int:
    """The cores this process may run on (CI: 2; a taskset-pinned run: its set)."""
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)


def jobs_str() -> str:
    return f"{os.environ.get('EVTRIT_JOBS', cores())} jobs, {cores()} cores"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m evtrit.landing", description=__doc__.split("\n\n")[0])
    ap.add_argument("-j", "--jobs", type=int, default=int(os.environ.get("EVTRIT_JOBS", os.cpu_count() or 2)))
    ap.add_argument("--build", default="build")
    a = ap.parse_args(argv)
    if (rc := pdk.refused("landing")):
        return rc
    os.environ["EVTRIT_JOBS"] = str(a.jobs)
    build = Path(a.build).resolve()
    (build / "landing").mkdir(parents=True, exist_ok=True)
    beside, chain = stages(a.jobs, build)
    before = provenance.state(REPO)
    t0 = time.time()
    th = threading.Thread(target=lambda: [s.run() for s in beside])
    th.start()
    for s in chain:
        s.run()
    th.join()
    wall = time.time() - t0
    text, ok, why = summary(build, beside, chain, wall, provenance.changed(before, provenance.state(REPO)))
    # the one list of what is not yet met, in every run (summary fails the check without it), and
    # after it the verdict with every term that failed it, so that the last lines of a run's
    # output say why it failed
    text += "\n\n" + (not_yet_met(NOT_YET_MET) or "") + "\n\n" + verdict_lines(ok, why)
    (build / "landing" / "summary.txt").write_text(text + "\n")
    print("\n" + text, flush=True)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
