"""The independent Liberty checker (evtrit.libcheck): damaged Liberty copies are caught,
and every tolerance has a case just inside it (must pass) and just past it (must fail).

A few cells are simulated once per module at tt (inv_x1; sti, the ternary cell whose rise
transitions differ most; tgate, a pass gate with a three-state output and a max_capacitance inside
the table; dff_x1). The baseline Liberty is the committed one with every table entry replaced by
the checker's own measurement at that point (so that the damaged copies do not depend on how
close the characterizer came); damaged copies are made from it, so they cost no simulation,
except the setup/hold tests, which are simulated at the damaged table values (one chain for all
of them). Without simulation: every entry of every table of every row cell, at tt and ss, is
compared with a point of its own (a record made from the committed tables, one entry damaged at
a time), and the shared damaged case with two interior entries off by a factor of 2 is run
through the checker's command.
"""
from __future__ import annotations

import copy
import math
import os
import shutil
from pathlib import Path

import pytest

from evtrit.libcheck import combinational as K
from evtrit.libcheck import compare as CMP
from evtrit.libcheck import declared
from evtrit.libcheck import decks as D
from evtrit.libcheck import measure as M
from evtrit.libcheck import reader
from evtrit.libcheck import sequential as S

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "lib" / "evtrit__tt_025C_1v80.lib"
CELLS = ["inv_x1", "sti", "tgate", "dff_x1"]

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
                                reason="needs ngspice and the kit")


@pytest.fixture(scope="module")
def committed():
    return reader.read(LIB.read_text())


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return Path(os.environ.get("EVTRIT_LIBCHECK_TEST_BUILD", tmp_path_factory.mktemp("libcheck")))


@pytest.fixture(scope="module")
def sim(committed, work):
    """Records of the four cells at tt. The flip-flop's setup/hold tests: those of the committed
    table values, of damaged variants, and a ladder (2 ps steps) around the committed setup
    rise_constraint at the largest slews, which locates the checker's own threshold there."""
    cor = D.Corner.from_library(committed)
    tests = []
    for name, lib in constraint_variants(committed).items():
        # the committed tables at every point; a damaged variant on the table's diagonal and at
        # the off-grid point (enough to show the catch), which keeps the chain short
        tests += [{**t, "variant": name} for t in S.probes(lib.cells["dff_x1"])
                  if name == "committed" or t["tag"] in ("s0l0", "s1l1", "s2l2", "mid")]
    s = ladder_point(committed)
    tests += [{"kind": "setup", "dir": "rise", "tag": "s2l2", "sd": 1.2, "sc": 1.2, "s": s, "expect": "pass",
               "probe": s + 0.002 * k, "variant": "ladder"} for k in range(-6, 7)]
    recs = M.measure(CELLS, [cor], work, jobs=2, probes={cor.name: tests}, log=lambda *a: None)
    return {r["cell"]: r for r in recs}


def ladder_point(lib):
    d = lib.cells["dff_x1"].pins["D"]
    return next(a for a in d.timing if a.timing_type == "setup_rising").tables["rise_constraint"].values[2][2]


@pytest.fixture(scope="module")
def edge_sim(committed, sim, work):
    """Setup tests at the checker's own threshold s* + k * tol (k = +-0.9, +-1.1): a table
    value just inside the tolerance must pass both tests, just past it must fail one."""
    ladder = sorted((t["probe"], t["passed"]) for t in sim["dff_x1"]["constraints"] if t.get("variant") == "ladder")
    first = next(i for i, (p, ok) in enumerate(ladder) if ok and all(o for _, o in ladder[i:]))
    assert 0 < first, "the ladder does not bracket the threshold"
    s_star = ladder[first][0]
    tol = CMP.constraint_tol(s_star, "s2l2")
    cor = D.Corner.from_library(committed)
    x = D.extract("dff_x1", work / "edge_extract")
    tests, libs = [], {}
    for k in (0.9, -0.9, 1.1, -1.1):
        lib = copy.deepcopy(committed)
        arc = next(a for a in lib.cells["dff_x1"].pins["D"].timing if a.timing_type == "setup_rising")
        arc.tables["rise_constraint"].values[2][2] = s_star + k * tol
        libs[k] = lib
        tests += [{**t, "variant": f"edge{k:+g}"} for t in S.probes(lib.cells["dff_x1"])
                  if t["kind"] == "setup" and t["dir"] == "rise" and t["tag"] == "s2l2"]
    rec = S.measure_constraints(x, cor, work / "edges", tests)
    # every other point of the tables keeps the committed library's tests (all pass)
    rest = [t for t in sim["dff_x1"]["constraints"] if t.get("variant") == "committed"
            and not (t["kind"] == "setup" and t["dir"] == "rise" and t["tag"] == "s2l2")]
    rest = [{**t, "variant": f"edge{k:+g}"} for k in libs for t in rest]
    return libs, {"dff_x1": {**sim["dff_x1"], "constraints": rec["constraints"] + rest}}


# ---- a baseline that agrees with the measurement at every checked point ----------------------
def set_points(tab: reader.Table, values: dict) -> None:
    """Write values at the grid points among ``values`` (the off-grid point is left to the
    table's interpolation)."""
    for (x, y), v in values.items():
        i = _node(tab.index_1, x)
        j = 0 if tab.index_2 is None else _node(tab.index_2, y)
        if i is None or j is None:
            continue
        if tab.index_2 is None:
            tab.values[0][i] = v
        else:
            tab.values[i][j] = v


def _node(xs, x):
    for i, v in enumerate(xs):
        if abs(v - x) <= 1e-9 * max(1.0, abs(x)):
            return i
    return None


def table_values(rec, arc, table, pick=max):
    out = {}
    d = "rise" if "rise" in table else "fall"
    for pt in rec["arcs"][arc]["points"].values():
        if table.endswith("power"):
            vals = [CMP.energy(e) for e in pt["edges"] if e["dir"] == d]
        else:
            key = "delay" if table.startswith("cell_") else "transition"
            vals = [e[key] for e in pt["edges"] if e["dir"] == d]
        out[(pt["slew"], pt["load"])] = pick(vals)
    return out


def baseline(committed, sim) -> reader.Library:
    lib = copy.deepcopy(committed)
    for name, rec in sim.items():
        lc = lib.cells[name]
        for key in rec.get("arcs", {}):
            o, r = key.split("|")
            arc = next(a for a in lc.pins[o].timing if a.related == r)
            for t, tab in arc.tables.items():
                set_points(tab, table_values(rec, key, t))
            for t, tab in lc.pins[o].power[r].items():
                set_points(tab, table_values(rec, key, t))
        for row in (rec.get("pin_power") or {}).items():
            pin, rows = row
            for t in ("rise_power", "fall_power"):
                set_points(lc.pins[pin].power[""][t], {(r["slew"], None): r[t] for r in rows})
        for p, cp in rec.get("caps", {}).items():
            r, f = sum(cp["rise"]) / len(cp["rise"]), sum(cp["fall"]) / len(cp["fall"])
            lc.pins[p].rise_capacitance, lc.pins[p].fall_capacitance, lc.pins[p].capacitance = r, f, (r + f) / 2
        leak = rec["leakage"]
        lc.leakage = sum(leak.values()) / len(leak)
        states = {k: CMP.parse_key(k) for k in leak}
        for w in lc.when:
            sel = [leak[k] for k, s in states.items() if declared.holds_in(w, s)]
            lc.when[w] = sum(sel) / len(sel)
        for k in lc.states:
            lc.states[k] = leak[k]
        for o, curve in rec["maxtran"].items():
            lc.pins[o].max_capacitance = own_max_cap(curve, lib.max_transition, D.loads(name))
    return lib


def own_max_cap(curve, mt, loads):
    for (x0, y0), (x1, y1) in zip(curve, curve[1:]):
        if y0 <= mt < y1:
            return x0 + (mt - y0) * (x1 - x0) / (y1 - y0)
    return loads[0] if curve[0][1] >= mt else loads[-1]


def check(lib, sim, cells=CELLS):
    recs = [r for n, r in sim.items() if n in cells]
    return CMP.failures(CMP.compare(recs, lib))


def constraint_variants(committed) -> dict:
    """Liberty variants whose setup/hold tests are simulated in the module fixture."""
    out = {"committed": committed}
    sw = copy.deepcopy(committed)
    d = sw.cells["dff_x1"].pins["D"]
    for a in d.timing:
        a.timing_type = {"setup_rising": "hold_rising", "hold_rising": "setup_rising"}[a.timing_type]
    out["swapped"] = sw
    x2 = copy.deepcopy(committed)
    for a in x2.cells["dff_x1"].pins["D"].timing:
        for tab in a.tables.values():
            tab.values = [[2 * s for s in row] for row in tab.values]
    out["x2"] = x2
    return out


def only_variant(sim, name):
    out = {}
    for n, r in sim.items():
        r = dict(r)
        if "constraints" in r:
            r["constraints"] = [t for t in r["constraints"] if t.get("variant") == name]
        out[n] = r
    return out


def entries(fails):
    return {f["entry"] for f in fails}


def measured(fails):
    """The failures of a measurement (a point without one, "not measured", left out)."""
    return [f for f in fails if f.get("why") != "not measured"]


@pytest.fixture(scope="module")
def base(committed, sim):
    return baseline(committed, sim)


def tab_of(lib, cell, pin, rel, table):
    lc = lib.cells[cell]
    if table.endswith("_power"):
        return lc.pins[pin].power[rel][table]
    return next(a for a in lc.pins[pin].timing if a.related == rel).tables[table]


# ---- the committed timing and the measurement-consistent baseline pass -------------------------
def test_committed_library_passes(committed, sim):
    """Every checked entry of the committed library of these cells agrees with the checker."""
    assert not [CMP.line(f) for f in check(committed, only_variant(sim, "committed"))]


def test_baseline_passes(base, sim):
    assert not [CMP.line(f) for f in check(base, only_variant(sim, "committed"))]


def test_past_wrong_entries_caught(base, sim):
    """The kinds of wrong entry once found in the library before the characterizer's fix, planted in a good
    one: inv_x1 rise_power at the smallest slew with its sign flipped (the old tt table held
    -0.000623 pJ at 2.5 fF against about +0.008) and sti max_capacitance negative (it was
    -0.0566 pF at tt)."""
    def f(lib):
        tab = tab_of(lib, "inv_x1", "Y", "A", "rise_power")
        tab.values[0][0] = -tab.values[0][0]
        next(p for p in lib.cells["sti"].pins.values() if p.direction == "output").max_capacitance = -0.0566
    bad = check(damaged(base, f), only_variant(sim, "committed"))
    assert any(x["cell"] == "inv_x1" and x["entry"] == "rise_power" for x in bad), bad
    assert any(x["cell"] == "sti" and x["entry"] == "max_capacitance" for x in bad), bad


# ---- damaged copies -----------------------------------------------------------------------------
def damaged(base, fn):
    lib = copy.deepcopy(base)
    fn(lib)
    return lib


def scale(tab, k):
    tab.values = [[v * k for v in row] for row in tab.values]


@pytest.mark.parametrize("cell,pin,rel,table,k", [
    ("inv_x1", "Y", "A", "cell_rise", 2.0), ("sti", "Y", "A", "cell_fall", 0.5),
    ("tgate", "Y", "A", "fall_transition", 0.5), ("dff_x1", "Q", "CLK", "rise_transition", 2.0),
    ("inv_x1", "Y", "A", "rise_power", -1.0), ("sti", "Y", "A", "fall_power", 2.0),
    ("dff_x1", "Q", "CLK", "fall_power", 2.0), ("tgate", "Y", "A", "rise_power", -1.0),
    ("dff_x1", "CLK", "", "rise_power", -1.0), ("dff_x1", "CLK", "", "fall_power", 2.0),
    ("dff_x1", "D", "", "fall_power", 0.5)])
def test_table_damage_caught(base, sim, cell, pin, rel, table, k):
    lib = damaged(base, lambda l: scale(tab_of(l, cell, pin, rel, table), k))
    assert table in entries(check(lib, only_variant(sim, "committed")))


@pytest.mark.parametrize("cell,pin,rel", [("inv_x1", "Y", "A"), ("sti", "Y", "A"), ("dff_x1", "Q", "CLK")])
@pytest.mark.parametrize("table", ["cell_rise", "cell_fall"])
@pytest.mark.parametrize("k", [1.11, 0.89], ids=["11pc_slow", "11pc_fast"])
def test_delay_eleven_percent_off_caught(base, sim, cell, pin, rel, table, k):
    """The arc re-simulation of the landing check (spec, Checks on every landing: within 10 % of
    its table) is this checker, whose delay tolerance (3 % + 2 ps on the grid, edges in
    test_table_tolerance_edges) is tighter: a delay table 11 % too slow or too fast is caught."""
    lib = damaged(base, lambda l: scale(tab_of(l, cell, pin, rel, table), k))
    assert table in entries(check(lib, only_variant(sim, "committed"), [cell]))


@pytest.mark.parametrize("cell", ["inv_x1", "sti", "tgate", "dff_x1"])
def test_rise_fall_swapped_caught(base, sim, cell):
    def swap(l):
        for p in l.cells[cell].pins.values():
            for a in p.timing:
                t = a.tables
                if "cell_rise" in t:
                    t["cell_rise"], t["cell_fall"] = t["cell_fall"], t["cell_rise"]
                    t["rise_transition"], t["fall_transition"] = t["fall_transition"], t["rise_transition"]
    assert entries(check(damaged(base, swap), only_variant(sim, "committed"))) & {"cell_rise", "cell_fall"}


@pytest.mark.parametrize("cell,flip", [("inv_x1", "positive_unate"), ("tgate", "negative_unate"),
                                       ("sti", "non_unate"), ("dff_x1", "positive_unate")])
def test_timing_sense_flipped_caught(base, sim, cell, flip):
    def f(l):
        next(a for p in l.cells[cell].pins.values() for a in p.timing if a.timing_sense).timing_sense = flip
    assert "timing_sense" in entries(check(damaged(base, f), only_variant(sim, "committed")))


@pytest.mark.parametrize("cell", ["inv_x1", "sti", "tgate", "dff_x1"])
def test_leakage_x2_caught(base, sim, cell):
    def f(l):
        c = l.cells[cell]
        c.when = {k: 2 * v for k, v in c.when.items()}
        c.states = {k: 2 * v for k, v in c.states.items()}
        c.leakage *= 2
    got = entries(check(damaged(base, f), only_variant(sim, "committed")))
    assert "cell_leakage_power" in got and got & {"leakage_power", "leakage_state"}


@pytest.mark.parametrize("cell,pin", [("inv_x1", "A"), ("tgate", "EN"), ("sti", "A"), ("dff_x1", "CLK")])
def test_pin_capacitance_x2_caught(base, sim, cell, pin):
    def f(l):
        p = l.cells[cell].pins[pin]
        p.capacitance, p.rise_capacitance, p.fall_capacitance = (2 * p.capacitance, 2 * p.rise_capacitance,
                                                                 2 * p.fall_capacitance)
    assert {"capacitance", "rise_capacitance", "fall_capacitance"} <= entries(
        check(damaged(base, f), only_variant(sim, "committed")))


@pytest.mark.parametrize("cell,k", [("tgate", 2.0), ("tgate", 0.5), ("tgate", -1.0), ("inv_x1", 0.5),
                                    ("sti", -1.0), ("sti", 2.0), ("dff_x1", 0.5)])
def test_max_capacitance_damage_caught(base, sim, cell, k):
    def f(l):
        p = next(p for p in l.cells[cell].pins.values() if p.direction == "output")
        p.max_capacitance *= k
    assert "max_capacitance" in entries(check(damaged(base, f), only_variant(sim, "committed")))


def test_setup_hold_swapped_caught(committed, sim):
    lib = constraint_variants(committed)["swapped"]
    got = entries(measured(check(lib, only_variant(sim, "swapped"), ["dff_x1"])))
    assert {"setup_rising", "hold_rising"} <= got


def test_setup_hold_x2_caught(committed, sim):
    lib = constraint_variants(committed)["x2"]
    assert "setup_rising" in entries(measured(check(lib, only_variant(sim, "x2"), ["dff_x1"])))


def test_ternary_best_instead_of_worst_caught(base, sim):
    """sti: the tables at the checked points built from the best (smallest) transition."""
    rec = sim["sti"]
    spread = {t: max(abs(a - b) / max(a, b) for a, b in zip(table_values(rec, "Y|A", t, max).values(),
                                                            table_values(rec, "Y|A", t, min).values()))
              for t in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    for t in spread:
        lib = damaged(base, lambda l: set_points(tab_of(l, "sti", "Y", "A", t), table_values(rec, "Y|A", t, min)))
        bad = entries(check(lib, only_variant(sim, "committed"), ["sti"]))
        assert t in bad, f"{t}: best-of table not caught (spread of the transitions {spread[t]:.1%})"


# ---- every tolerance: just inside passes, just past fails --------------------------------------
def _shifted(meas, tol_key, kind, k):
    rel, ab = CMP.TOLERANCES[tol_key][kind]
    return meas + k * (rel * abs(meas) + ab)


@pytest.mark.parametrize("table,tol_key", [("cell_rise", "delay"), ("fall_transition", "transition"),
                                           ("rise_power", "power"), ("fall_power", "power")])
@pytest.mark.parametrize("cell,tag", [("inv_x1", "s0l0"), ("inv_x1", "s1l1"), ("sti", "s5l4"), ("sti", "s2l3")])
@pytest.mark.parametrize("k", [0.9, -0.9, 1.1, -1.1])
def test_table_tolerance_edges(base, sim, cell, tag, table, tol_key, k):
    """One grid entry just inside (0.9) or just past (1.1) its tolerance, above or below the
    measurement, while every other entry agrees."""
    rec = sim[cell]
    pt = rec["arcs"]["Y|A"]["points"][tag]
    meas = table_values(rec, "Y|A", table)[(pt["slew"], pt["load"])]
    lib = damaged(base, lambda l: set_points(tab_of(l, cell, "Y", "A", table),
                                             {(pt["slew"], pt["load"]): _shifted(meas, tol_key, "grid", k)}))
    bad = [f for f in check(lib, only_variant(sim, "committed"), [cell]) if f["entry"] == table]
    assert bool(bad) == (abs(k) > 1), [CMP.line(f) for f in bad]


@pytest.mark.parametrize("table,tol_key", [("cell_rise", "delay"), ("fall_transition", "transition"),
                                           ("rise_power", "power"), ("fall_power", "power")])
@pytest.mark.parametrize("cell", ["inv_x1", "sti"])
@pytest.mark.parametrize("k", [0.9, -0.9, 1.1, -1.1])
def test_offgrid_tolerance_edges(base, sim, cell, table, tol_key, k):
    """The interior point off the grid: the measurement there set just inside or just past the
    off-grid tolerance from the table's interpolation (the table's grid entries are measurements,
    so the Liberty side cannot move alone)."""
    rel, ab = CMP.TOLERANCES[tol_key]["offgrid"]
    rec = copy.deepcopy(sim[cell])
    pt = rec["arcs"]["Y|A"]["points"]["mid"]
    lv = tab_of(base, cell, "Y", "A", table).at(pt["slew"], pt["load"])
    # the m with lv - m = k * (rel * |m| + ab): one root, on the side of 0 that its sign gives
    want = (lv - k * ab) / (1 + k * rel)
    if want < 0:
        want = (lv - k * ab) / (1 - k * rel)
    d = "rise" if "rise" in table else "fall"
    key = "energy" if table.endswith("power") else "delay" if table.startswith("cell_") else "transition"
    mine = [e for e in pt["edges"] if e["dir"] == d]
    top = max(e[key] for e in mine)
    for e in mine:
        e[key] = want if e[key] == top else min(e[key], want)
    bad = [f for f in check(base, {**only_variant(sim, "committed"), cell: rec}, [cell]) if f["entry"] == table]
    assert bool(bad) == (abs(k) > 1), [CMP.line(f) for f in bad]


@pytest.mark.parametrize("entry", ["capacitance", "rise_capacitance", "leakage"])
@pytest.mark.parametrize("k", [0.9, -0.9, 1.1, -1.1])
def test_cap_and_leakage_tolerance_edges(base, sim, entry, k):
    lib = copy.deepcopy(base)
    if entry == "leakage":
        c = lib.cells["sti"]
        key = max(c.states, key=c.states.get)
        c.states[key] = _shifted(c.states[key], "leakage", "grid", k)
        want = "leakage_state"
    else:
        p = lib.cells["tgate"].pins["A"]
        setattr(p, entry, _shifted(getattr(p, entry), "capacitance", "grid", k))
        want = entry
    bad = [f for f in check(lib, only_variant(sim, "committed")) if f["entry"] == want]
    assert bool(bad) == (abs(k) > 1)


@pytest.mark.parametrize("k", [0.9, -0.9, 1.1, -1.1])
def test_max_capacitance_tolerance_edges(base, sim, k):
    f = CMP.TOLERANCES["max_capacitance"]["grid"][0]
    lib = copy.deepcopy(base)
    p = lib.cells["tgate"].pins["Y"]
    p.max_capacitance *= f ** k
    bad = [x for x in check(lib, only_variant(sim, "committed"), ["tgate"]) if x["entry"] == "max_capacitance"]
    assert bool(bad) == (abs(k) > 1)


@pytest.mark.parametrize("k", [0.9, -0.9, 1.1, -1.1])
def test_constraint_tolerance_edges(edge_sim, k):
    libs, recs = edge_sim
    bad = [f for f in check(libs[k], only_variant(recs, f"edge{k:+g}"), ["dff_x1"])
           if f["entry"] == "setup_rising"]
    assert bool(bad) == (abs(k) > 1), [CMP.line(f) for f in bad]


def test_bad_input_exits_2(tmp_path):
    from evtrit.libcheck.cli import main
    assert main(["--lib", str(tmp_path / "none")]) == 2
    assert main(["--lib", str(LIB.parent), "--cells", "no_such_cell"]) == 2


BANNED = ("..charlib", "..bench", "..views", "..verify.spice", "evtrit.charlib", "evtrit.bench")


def imports(path: Path) -> set[str]:
    """Every module a Python file imports, as written (relative ones with their dots)."""
    import ast
    out = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            base = "." * node.level + (node.module or "")
            for a in node.names:    # the module, and the name imported from it
                out |= {base + a.name} if not node.module else {base, f"{base}.{a.name}"}
        elif isinstance(node, ast.Import):
            out |= {a.name for a in node.names}
    return out


def test_checker_imports_nothing_of_the_characterizer():
    """The checker shares only the extracted netlist and the kit's models with the characterizer:
    no module of it imports evtrit.charlib, evtrit.bench, evtrit.views.liberty or
    evtrit.verify.spice; and the Liberty writer imports only the characterizer's grid (no circle
    charlib -> flow -> views/liberty -> charlib)."""
    src = ROOT / "src" / "evtrit"
    for f in sorted((src / "libcheck").glob("*.py")):
        bad = [m for m in imports(f) if m.startswith(BANNED)]
        assert not bad, (f.name, bad)
    lib_writer = imports(src / "views" / "liberty.py")
    assert all(m == "..charlib" or m.startswith("..charlib.grid") for m in lib_writer if "charlib" in m), lib_writer
    assert not [m for m in lib_writer if m.startswith(("..flow", "..charlib.run"))]


@pytest.mark.parametrize("line", ["from ..charlib import grid", "from ..bench.levels import rails",
                                  "from ..verify import spice", "import evtrit.charlib.power"])
def test_a_characterizer_import_in_the_checker_is_caught(tmp_path, line):
    f = tmp_path / "mod.py"
    f.write_text(f"from . import reader\n{line}\n")
    assert [m for m in imports(f) if m.startswith(BANNED)]


def test_output_decoding_at_its_limit():
    """The checker's own DC decoding: within 15 % of VDD of a level is that level, past it X
    (a binary 1 and the ternary 0 at VMID, from either side)."""
    from evtrit import cells
    from evtrit.libcheck import static as ST
    cor = D.Corner("tt_025C_1v80", "tt", 25.0, 1.8)
    lim = ST.DECODE * cor.vdd
    assert ST.decode(cells.get("inv_x1"), "Y", cor.vdd - 0.9 * lim, cor) == "1"
    assert ST.decode(cells.get("inv_x1"), "Y", cor.vdd - 1.1 * lim, cor) == "X"
    for sign in (1, -1):
        assert ST.decode(cells.get("sti"), "Y", cor.vmid + sign * 0.9 * lim, cor) == "0"
        assert ST.decode(cells.get("sti"), "Y", cor.vmid + sign * 1.1 * lim, cor) == "X"


# ---- the checker's own classifications at their edges (no simulation) ---------------------------
def test_pass_gate_share_at_its_edge():
    from evtrit.libcheck import combinational as C
    assert C.is_passgate(C.PASS_SHARE + 0.01) and not C.is_passgate(C.PASS_SHARE - 0.01)


@pytest.mark.parametrize("v_from,v_to", [(0.0, 1.8), (1.8, 0.0), (0.9, 1.8)], ids=["rise", "fall", "half"])
def test_settled_at_its_edges(v_from, v_to):
    from evtrit.libcheck import combinational as C
    swing, H, t0 = abs(v_to - v_from), 10.0, 1e-9
    last = t0 + C.SETTLE_BY * H * 1e-9
    for sign in (+1, -1):
        assert C.settled(v_to + sign * 0.99 * C.SETTLE * swing, v_from, v_to, last - 1e-12, t0, H)
        assert not C.settled(v_to + sign * 1.01 * C.SETTLE * swing, v_from, v_to, last - 1e-12, t0, H)
    assert not C.settled(v_to, v_from, v_to, last + 1e-12, t0, H)


@pytest.mark.parametrize("q_new", [0, 1])
def test_capture_at_its_edges(q_new):
    """A setup/hold test passes with CLK -> Q 1 % inside PUSH_OUT x its reference and Q within
    Q_WINDOW of VDD of its level; 1 % past either, a second crossing, or no crossing fails."""
    vdd, ref, end = 1.8, 200e-12, 30.0
    lvl = q_new * vdd
    w = S.Q_WINDOW * vdd
    good = dict(delay=S.PUSH_OUT * ref * 0.99, ref=ref, q_end=lvl, q_level=lvl, vdd=vdd,
                second_cross_ns=None, end_ns=end)
    assert S.captured(**good)
    assert not S.captured(**(good | {"delay": S.PUSH_OUT * ref * 1.01}))
    for sign in (+1, -1):
        assert S.captured(**(good | {"q_end": lvl + sign * 0.99 * w}))
        assert not S.captured(**(good | {"q_end": lvl + sign * 1.01 * w}))
    assert not S.captured(**(good | {"second_cross_ns": end - 0.1}))
    assert S.captured(**(good | {"second_cross_ns": end + 0.1}))
    assert not S.captured(**(good | {"delay": None}))


# ---- every entry of every table meets a measurement of its own (no simulation) ------------------
def record_of(lib: reader.Library, cell: str) -> dict:
    """A record whose measurements are the Liberty's own tables, at every point the checker
    simulates (combinational.points, sequential.main_points and pin_slews): compared with that
    Liberty it must pass, and any one entry changed must fail at that entry."""
    lc = lib.cells[cell]
    rec = {"cell": cell, "corner": lib.corner_name, "arcs": {}, "pin_power": {}}
    pts = S.main_points() if cell == "dff_x1" else K.points(cell)
    for o, pin in lc.pins.items():
        for a in pin.timing:
            if a.timing_type in ("setup_rising", "hold_rising"):
                continue
            pw = pin.power.get(a.related, {})
            arc = rec["arcs"][f"{o}|{a.related}"] = {"sense": a.timing_sense, "type": a.timing_type, "points": {}}
            for tag, x, y in pts:
                arc["points"][tag] = {"slew": x, "load": y, "edges": [
                    {"dir": d, "delay": a.tables[f"cell_{d}"].at(x, y),
                     "transition": a.tables[f"{d}_transition"].at(x, y),
                     "energy": pw[f"{d}_power"].at(x, y)} for d in ("rise", "fall")]}
        own = pin.power.get("")
        if own:
            rec["pin_power"][o] = [{"tag": t, "slew": x, **{k: own[k].at(x) for k in ("rise_power", "fall_power")}}
                                   for t, x in S.pin_slews()]
    return rec


def table_failures(rec: dict, lc: reader.Cell, lib: reader.Library) -> list[dict]:
    """The failures of a record_of record: its tables' (it holds no DC levels, pins or supplies,
    whose entries test_libcheck_declared checks against a simulation of every row cell)."""
    return [f for f in CMP.failures(CMP.compare_cell(rec, lc, lib).points) if f["entry"] not in declared.ENTRIES]


def tables_of(lc: reader.Cell):
    """(entry, where prefix, table) of every timing and energy table of a cell."""
    for o, pin in sorted(lc.pins.items()):
        for a in pin.timing:
            if a.timing_type not in ("setup_rising", "hold_rising"):
                for t, tab in sorted(a.tables.items()):
                    yield t, f"{a.related}->{o}", tab
        for rel, tabs in sorted(pin.power.items()):
            for t, tab in sorted(tabs.items()):
                yield t, f"{rel}->{o}" if rel else f"{o} pin", tab


def _timed_cells():
    lib = reader.read(LIB.read_text())
    return sorted(c for c, lc in lib.cells.items() if any(p.timing or p.power for p in lc.pins.values()))


@pytest.fixture(scope="module")
def libs():
    return {k: reader.read((ROOT / "lib" / f"evtrit__{k}.lib").read_text()) for k in ("tt_025C_1v80", "ss_100C_1v60")}


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
@pytest.mark.parametrize("cell", _timed_cells())
def test_every_table_entry_meets_a_measurement(libs, corner, cell):
    """Every entry of every timing and energy table x2 and x0.5 (each table in two passes: x2
    at every other entry, x0.5 between, then the other way round; a grid entry is compared with
    its own point, so the entries do not mix) fails at that entry exactly when the change
    exceeds its grid tolerance, and nowhere else but at the interior off-grid point; the
    unchanged library passes. A point the checker did not measure fails as "not measured"."""
    lib = libs[corner]
    lc = lib.cells[cell]
    rec = record_of(lib, cell)
    assert not [CMP.line(f) for f in table_failures(rec, lc, lib)]
    n = 0
    for entry, where, tab in tables_of(lc):
        rel, ab = CMP.TOLERANCES[CMP.ENTRY_TOL[entry]]["grid"]
        two_d = tab.index_2 is not None
        if two_d:
            _, mx, my = next(p for p in (S.main_points() if cell == "dff_x1" else K.points(cell)) if p[0] == "mid")
            mid = f"{where} @({mx:g} ns, {my:g} pF)"
        else:
            mid = f"{where} @({dict(S.pin_slews())['mid']:g} ns)"
        cells = [(i, j) for i in range(len(tab.index_1)) for j in range(len(tab.index_2) if two_d else 1)]
        keep = copy.deepcopy(tab.values)
        for parity in (0, 1):
            want = set()
            for i, j in cells:
                row, col = (i, j) if two_d else (0, i)
                v = keep[row][col]
                k = 2.0 if (i + j + parity) % 2 == 0 else 0.5
                tab.values[row][col] = v * k
                if abs(v * (k - 1)) > rel * abs(v) + ab:
                    want.add((entry, f"{where} @({tab.index_1[i]:g} ns, {tab.index_2[j]:g} pF)" if two_d
                              else f"{where} @({tab.index_1[i]:g} ns)"))
                n += 1
            try:
                bad = {(f["entry"], f["where"]) for f in table_failures(rec, lc, lib)}
            finally:
                tab.values = copy.deepcopy(keep)
            assert bad - {(entry, mid)} == want, (entry, where, sorted(bad ^ want))
    assert n
    # a record without one of its points: there, and only there, "not measured"
    key = sorted(rec["arcs"])[0]
    gone = rec["arcs"][key]["points"].pop("s1l1")
    bad = table_failures(rec, lc, lib)
    assert bad and all(f.get("why") == "not measured" and f"@({gone['slew']:g} ns, {gone['load']:g} pF)" in f["where"]
                       for f in bad), [CMP.line(f) for f in bad]


# ---- the shared damaged case: two interior entries off by a factor of 2 -------------------------
CASE = Path(os.environ.get("EVTRIT_LIBERTY_CASE", ROOT / "tests" / "fixtures" / "c-liberty-untested-point"))
CASE_POINTS = {("inv_x1", "cell_rise", "A->Y @(0.03 ns, 0.0025 pF)"),
               ("nand2_x1", "cell_fall", "B->Y @(0.5 ns, 0.0025 pF)")}


def test_untested_point_case_caught(tmp_path):
    """The checker's command on the damaged tt library (inv_x1 cell_rise halved and nand2_x1
    cell_fall doubled at interior grid points) exits 1 and fails exactly those two entries;
    every other entry of the two cells agrees with its own simulation."""
    import subprocess
    import sys
    report = tmp_path / "report.json"
    p = subprocess.run([sys.executable, "-m", "evtrit.libcheck", "--lib", str(CASE), "--cells", "inv_x1", "nand2_x1",
                        "--corners", "tt", "-j", "2", "--build", str(tmp_path / "build"), "--report", str(report)],
                       capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 1, p.stdout[-2000:] + p.stderr[-2000:]
    import json
    fails = json.loads(report.read_text())["failures"]
    assert {(f["cell"], f["entry"], f["where"]) for f in fails} == CASE_POINTS, [CMP.line(f) for f in fails]
    for f in fails:
        assert abs(f["err"]) > 0.4, CMP.line(f)          # a factor of 2: -50 % or +100 %
        assert f"FAIL {CMP.line(f)}" in p.stdout


@pytest.mark.parametrize("which", ["timing", "arc power", "pin power", "constraint"])
@pytest.mark.parametrize("k,caught", [(0.5e-9, False), (-0.5e-9, False), (2e-9, True), (-2e-9, True)])
def test_table_off_the_checked_index_is_caught(libs, which, k, caught):
    """A table whose index differs from the checked grid fails as "index" (then its entries are
    not the points the checker simulated): one index value (0.03 ns, 0.2 ns) moved by 2e-9 fails,
    by 0.5e-9 (printing noise) passes; every other table of the cell is on the grid."""
    lib = copy.deepcopy(libs["tt_025C_1v80"])
    cell = "inv_x1" if which in ("timing", "arc power") else "dff_x1"
    lc = lib.cells[cell]
    if which == "timing":
        tab = next(a for a in lc.pins["Y"].timing).tables["cell_rise"]
    elif which == "arc power":
        tab = lc.pins["Y"].power["A"]["fall_power"]
    elif which == "pin power":
        tab = lc.pins["CLK"].power[""]["rise_power"]
    else:
        tab = next(a for a in lc.pins["D"].timing if a.timing_type == "hold_rising").tables["fall_constraint"]
    rec = record_of(lib, cell)
    if which == "constraint":
        rec["constraints"] = [{"kind": kd, "dir": d, "tag": tag, "sd": sd, "sc": sc, "s": 0.0, "probe": 0.0,
                               "expect": e, "passed": e == "pass"}
                              for kd in ("setup", "hold") for d in ("rise", "fall")
                              for tag, sd, sc in S.constraint_points() if tag != "mid" for e in ("pass", "fail")]
    assert not [CMP.line(f) for f in table_failures(rec, lc, lib)]
    tab.index_1[1] += k
    bad = table_failures(rec, lc, lib)
    assert {f["entry"] for f in bad} == ({"index"} if caught else set()), [CMP.line(f) for f in bad]


# ---- the shared damaged case: one cell's logic function wrong -----------------------------------
FUNCTION_CASE = Path(os.environ.get("EVTRIT_LIBERTY_FUNCTION_CASE",
                                    ROOT / "tests" / "fixtures" / "c-liberty-function"))
FUNCTION_CASES = {"nand2_as_nor": ("nand2_x1", {"function"}),
                  "iso_pins_swapped": ("iso_clamplo", {"function"}),
                  "tgate_enable_swapped": ("tgate", {"function", "three_state"})}


@pytest.mark.parametrize("folder", sorted(FUNCTION_CASES))
def test_function_case_caught(tmp_path, folder):
    """The checker's command on a copy of the tt library with one cell's function (and tgate's
    three_state) written wrong exits 1; its failures are that cell's logic entries alone, each
    a state whose measured output the Liberty gets wrong, and every table of the cell agrees."""
    import json
    import subprocess
    import sys
    cell, want = FUNCTION_CASES[folder]
    report = tmp_path / "report.json"
    p = subprocess.run([sys.executable, "-m", "evtrit.libcheck", "--lib", str(FUNCTION_CASE / folder), "--cells",
                        cell, "--corners", "tt", "-j", "2", "--build", str(tmp_path / "build"), "--report",
                        str(report)], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 1, p.stdout[-2000:] + p.stderr[-2000:]
    fails = json.loads(report.read_text())["failures"]
    assert {(f["cell"], f["entry"]) for f in fails} == {(cell, e) for e in want}, [CMP.line(f) for f in fails]
    assert f"libcheck {cell} tt_025C_1v80: FAIL" in p.stdout
    for f in fails:
        assert f["lib"] != f["meas"] and f"FAIL {CMP.line(f)}" in p.stdout, CMP.line(f)


# ---- a shifter characterized from a full-swing input --------------------------------------------
FULL_SWING_SHIFTER = ROOT / "tests" / "cases" / "liberty" / "ls_lo2full_full_swing.lib"


def test_shifter_characterized_from_a_full_swing_input_caught(tmp_path):
    """ls_lo2full's cell group as the characterizer writes it for a definition that lost the
    sub-rail levels of its input (A from VSS to VDD, related to VDD), in place of the committed
    one in a copy of the tt library: the checker drives A at the levels of the cell's schematic
    (VSS, VMID) and the command exits 1 on the pin's related rail, its leakage (4.2 nW measured
    with A at VMID), its capacitance and its delays."""
    import json
    import subprocess
    import sys
    text = LIB.read_text()
    grp = FULL_SWING_SHIFTER.read_text()
    grp = grp[grp.index("*/") + 2:].lstrip("\n")
    a = text.index("  cell (ls_lo2full) {")
    b = text.index("\n  cell (", a + 1) + 1
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / LIB.name).write_text(text[:a] + grp + text[b:])
    report = tmp_path / "report.json"
    p = subprocess.run([sys.executable, "-m", "evtrit.libcheck", "--lib", str(tmp_path / "lib"), "--cells",
                        "ls_lo2full", "--corners", "tt", "-j", "2", "--build", str(tmp_path / "build"), "--report",
                        str(report)], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 1, p.stdout[-2000:] + p.stderr[-2000:]
    fails = json.loads(report.read_text())["failures"]
    by = {(f["entry"], f["where"]): f for f in fails}
    assert (by[("related_pin", "A related_power_pin")]["lib"], by[("related_pin", "A related_power_pin")]["meas"]) \
        == ("VDD", "VMID")
    leak = by[("cell_leakage_power", "cell")]
    assert leak["lib"] == pytest.approx(0.002707) and leak["meas"] == pytest.approx(4.2, rel=0.05)
    assert {"capacitance", "cell_rise", "cell_fall"} <= {f["entry"] for f in fails}
    assert {f["cell"] for f in fails} == {"ls_lo2full"}
