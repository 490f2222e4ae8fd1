"""The independent Liberty checker's selections of a worst, least or greatest value, each fed
unequal items in both orders (the worst first and the worst last), without simulation: the
measured-like records and the Liberty cells are plain data.

* compare: a table entry is the largest delay / transition / energy over every edge of its
  direction and every sensitizing state; max_capacitance is judged on the worst-transition curve
  at the segment of each load, its report clamped to the table's loads; an index matches the
  checked grid within 1e-9 of the larger magnitude; a table is read between the two indices
  around the point.
* combinational / sequential: the max_capacitance curve is the largest transition at the
  largest slew per load; the pass-gate test uses the smallest and the largest load there; the
  pin capacitance the smallest load; the CLK pin's energy is read on the segment of the slew; a
  negative leakage state is written as 0.
* static: an output level is the nearest level; a pin without an arc of its own is swung from its
  lowest to its highest level, the other inputs at their lowest.
* measure: a deck runs to the longest stop and as many runs as the cell with the most.
* cli: the summary and each cell's line name the point with the largest share of its tolerance.
"""
from __future__ import annotations

import copy
from pathlib import Path
from types import SimpleNamespace

import pytest

from evtrit.libcheck import cli
from evtrit.libcheck import combinational as K
from evtrit.libcheck import compare as CMP
from evtrit.libcheck import decks as D
from evtrit.libcheck import measure as M
from evtrit.libcheck import reader
from evtrit.libcheck import sequential as S
from evtrit.libcheck import static as ST

ORDERS = pytest.mark.parametrize("worst_first", [True, False], ids=["worst_first", "worst_last"])
CORNER = D.Corner("tt_025C_1v80", "tt", 25.0, 1.8)
LOADS = D.loads("inv_x1")


def ordered(worst, better, worst_first: bool) -> list:
    return [worst, better] if worst_first else [better, worst]


def library(cell: reader.Cell, max_transition: float = 1.5) -> reader.Library:
    return reader.Library("evtrit_tt_025C_1v80", "tt", 25.0, 1.8, max_transition, {cell.name: cell})


def flat(v: float) -> reader.Table:
    return reader.Table(list(D.SLEWS), list(LOADS), [[v] * len(LOADS) for _ in D.SLEWS])


# ---- compare: a table entry is the worst over every edge and every sensitizing state ------------
# (worst, better) per direction and quantity, each pair far apart against its tolerance
EDGE = {"rise": {"delay": (0.10, 0.05), "transition": (0.30, 0.12), "energy": (0.008, 0.003)},
        "fall": {"delay": (0.07, 0.03), "transition": (0.20, 0.09), "energy": (0.006, 0.002)}}
ENTRY = {"cell_rise": ("rise", "delay"), "rise_transition": ("rise", "transition"), "rise_power": ("rise", "energy"),
         "cell_fall": ("fall", "delay"), "fall_transition": ("fall", "transition"), "fall_power": ("fall", "energy")}


def inverter(worst_first: bool):
    """inv_x1 with two edges of each direction (two sensitizing states) at every checked point,
    unequal in every quantity; its Liberty tables hold the worst of each."""
    edges = []
    for d, q in EDGE.items():
        pair = ordered({k: v[0] for k, v in q.items()}, {k: v[1] for k, v in q.items()}, worst_first)
        edges += [{"dir": d, "side": f"B={i}", **e} for i, e in enumerate(pair)]
    rec = {"cell": "inv_x1", "corner": CORNER.name, "arcs": {"Y|A": {
        "sense": "negative_unate", "type": "combinational",
        "points": {tag: {"slew": x, "load": y, "edges": copy.deepcopy(edges)} for tag, x, y in K.points("inv_x1")}}}}
    tables = {t: flat(EDGE[d][k][0]) for t, (d, k) in ENTRY.items() if not t.endswith("power")}
    power = {t: flat(EDGE[d][k][0]) for t, (d, k) in ENTRY.items() if t.endswith("power")}
    arc = reader.Arc("A", "combinational", "negative_unate", tables)
    cell = reader.Cell("inv_x1", None, {}, {}, {"A": reader.Pin("A", "input"),
                                                 "Y": reader.Pin("Y", "output", timing=[arc], power={"A": power})})
    return rec, cell


@ORDERS
@pytest.mark.parametrize("entry", sorted(ENTRY))
def test_table_entry_is_the_largest_over_unequal_edges(entry, worst_first):
    rec, cell = inverter(worst_first)
    d, key = ENTRY[entry]
    pts = [p for p in CMP.compare_cell(rec, cell, library(cell)).points if p["entry"] == entry]
    assert len(pts) == len(K.points("inv_x1"))
    assert all(p["ok"] and p["meas"] == EDGE[d][key][0] for p in pts), [(p["where"], p["meas"]) for p in pts]


@ORDERS
@pytest.mark.parametrize("key", ["delay", "transition"])
def test_worst_keeps_the_largest_edge_of_its_direction(key, worst_first):
    edges = [{"dir": "fall", key: 9.0}] + [{"dir": "rise", key: v} for v in ordered(2.0, 1.0, worst_first)]
    assert CMP.worst(edges, "rise", key) == 2.0
    assert CMP.worst(edges, "fall", key) == 9.0


# ---- compare: max_capacitance on the worst-transition curve ------------------------------------
def maxcap(curve: list[float], M: float) -> dict:
    """The max_capacitance point of inv_x1's output with Liberty value M against a curve (the
    worst transition at the largest slew at each table load)."""
    cell = reader.Cell("inv_x1", None, {}, {}, {"Y": reader.Pin("Y", "output", max_capacitance=M)})
    rec = {"cell": "inv_x1", "corner": CORNER.name, "maxtran": {"Y": list(zip(LOADS, curve))}}
    return next(p for p in CMP.compare_cell(rec, cell, library(cell)).points if p["entry"] == "max_capacitance")


def lin(xs: list[float], ys: list[float], x: float) -> float:
    """ys over xs (ascending) at x: linear between the two xs around it, on the end segments
    outside them."""
    i = min(max(sum(1 for v in xs if v < x) - 1, 0), len(xs) - 2)
    return ys[i] + (x - xs[i]) * (ys[i + 1] - ys[i]) / (xs[i + 1] - xs[i])


# the transition reaches 1.5 ns at 0.03625 pF (between the 4th and 5th load)
STEEP = [0.1, 0.3, 0.6, 1.2, 2.4]


@pytest.mark.parametrize("M,ok", [(0.036, True), (0.07, False), (0.008, False), (0.0025, False)])
def test_max_capacitance_is_judged_on_the_segment_of_each_load(M, ok):
    f = CMP.TOLERANCES["max_capacitance"]["grid"][0]
    p = maxcap(STEEP, M)
    assert p["ok"] == ok == (lin(LOADS, STEEP, M / f) <= 1.5 <= lin(LOADS, STEEP, M * f)), p


@pytest.mark.parametrize("curve,M", [([0.1, 0.3, 0.6, 1.0, 1.4], 0.07), ([2.0, 2.5, 3.0, 4.0, 5.0], 0.0005)],
                         ids=["clamped_at_the_largest_load", "clamped_at_the_smallest_load"])
def test_max_capacitance_report_clamps_to_the_table_loads(curve, M):
    """M at an end of the table (the limit is never reached, or passed even at the smallest
    load) passes, and its reported transitions are read inside the table's loads."""
    f = CMP.TOLERANCES["max_capacitance"]["grid"][0]
    p = maxcap(curve, M)
    a = lin(LOADS, curve, min(max(M / f, LOADS[0]), LOADS[-1]))
    b = lin(LOADS, curve, min(max(M * f, LOADS[0]), LOADS[-1]))
    assert p["ok"] and p["why"] == f"transition {a:.3f}..{b:.3f} ns", p


def between(xs) -> list[float]:
    """A point inside every segment of an axis and one beyond each end."""
    return [xs[0] / 2] + [(a + b) / 2 for a, b in zip(xs, xs[1:])] + [xs[-1] * 1.5]


def test_table_is_read_on_the_segment_of_the_point():
    """A table bent at every index (the off-grid point and the setup/hold probes are read from
    it): each point is read between the two indices around it, on each axis."""
    xs, ys = list(D.SLEWS), list(LOADS)
    vals = [[(i + 1) ** 2 + 10 * (j + 1) ** 3 + i * j for j in range(len(ys))] for i in range(len(xs))]
    tab = reader.Table(xs, ys, vals)
    for x in between(xs):
        for y in between(ys):
            assert tab.at(x, y) == pytest.approx(lin(xs, [lin(ys, r, y) for r in vals], x)), (x, y)
    one = reader.Table(xs, None, [[(i + 1) ** 2 for i in range(len(xs))]])
    for x in between(xs):
        assert one.at(x) == pytest.approx(lin(xs, one.values[0], x)), x


@pytest.mark.parametrize("larger_first", [True, False])
def test_index_match_scales_with_the_larger_magnitude(larger_first):
    """Two index values 5e-7 apart agree at 1000 (1e-9 of the larger magnitude), 5e-9 apart at
    1 do not (the floor of 1)."""
    a, b = ordered(1000.0 + 5e-7, 1000.0, larger_first)
    assert CMP._same(a, b)
    a, b = ordered(1.0 + 5e-9, 1.0, larger_first)
    assert not CMP._same(a, b)


# ---- combinational / sequential: the max_capacitance curve -------------------------------------
@ORDERS
def test_max_curve_keeps_the_largest_transition_at_each_load(worst_first):
    """Two arcs into Y, two unequal edges each at every point; the worst is in arc A at some loads
    and in arc B at the others. Smaller slews and the other output hold larger transitions that
    must not count."""
    arcs, want = {}, []
    for pin in ordered("A", "B", worst_first):
        arcs[f"Y|{pin}"] = {"points": {}}
    for tag, x, y in K.points("inv_x1"):
        j = LOADS.index(y) if y in LOADS else 0
        top = D.top_slew(tag)
        worst_pin = "A" if j % 2 else "B"
        for key, arc in arcs.items():
            big = 1.0 + j if key.endswith(worst_pin) else 0.5 + j / 10
            vals = ordered(big, big / 3, worst_first) if top else [50.0, 40.0]
            arc["points"][tag] = {"slew": x, "load": y, "edges": [{"transition": v} for v in vals]}
        if top:
            want.append((y, 1.0 + j))
    arcs["Z|A"] = {"points": {t: {"slew": x, "load": y, "edges": [{"transition": 99.0}]}
                              for t, x, y in K.points("inv_x1")}}
    rec = {"arcs": arcs, "maxtran": {}}
    K.max_curves(rec, ["Y"])
    assert rec["maxtran"]["Y"] == sorted(want)


@ORDERS
def test_dff_max_curve_keeps_the_larger_q_transition(worst_first):
    points, want = {}, []
    for tag, x, y in S.main_points():
        top = D.top_slew(tag)
        vals = ordered(2.0 + y, 1.0, worst_first) if top else [50.0, 40.0]
        edges = [{"dir": d, "transition": v} for d, v in zip(("rise", "fall"), vals)]
        points[tag] = {"slew": x, "load": y, "edges": edges}
        if top:
            want.append((y, 2.0 + y))
    assert S.max_curve(points) == sorted(want)


def test_top_slew_is_the_largest_slew():
    pts = D.grid_points(D.SLEWS, LOADS)
    assert {t for t, x, _ in pts if D.top_slew(t)} == {t for t, x, _ in pts if x == max(D.SLEWS) and t != "mid"}


def test_capacitance_points_are_the_smallest_load_at_the_smallest_and_largest_slew():
    pts = {t: (x, y) for t, x, y in K.points("inv_x1")}
    assert [pts[t] for t in K.cap_tags()] == [(min(D.SLEWS), min(LOADS)), (max(D.SLEWS), min(LOADS))]
    pins = dict(S.pin_slews())
    assert [pins[t] for t in S.cap_slews()] == [min(D.SLEWS), max(D.SLEWS)]


@pytest.mark.parametrize("ascending", [True, False])
def test_passgate_points_are_the_smallest_and_largest_load_at_the_largest_slew(ascending):
    pts = K.points("inv_x1") if ascending else K.points("inv_x1")[::-1]
    lo, hi = K.passgate_points(pts)
    assert pts[lo] == (f"s{len(D.SLEWS) - 1}l0", max(D.SLEWS), min(LOADS))
    assert pts[hi] == (f"s{len(D.SLEWS) - 1}l{len(LOADS) - 1}", max(D.SLEWS), max(LOADS))


# ---- sequential: the CLK pin's energy at a slew, the leakage states ----------------------------
CLK_RISE = {0.01: 1.0, 0.03: 3.0, 0.06: 4.0, 0.08: 9.0, 0.2: 10.0}    # slew ns -> pJ, bent at every slew


@pytest.mark.parametrize("ascending", [True, False])
@pytest.mark.parametrize("slew", [0.005, 0.02, 0.03, 0.05, 0.07, 0.1, 0.3])
def test_clk_energy_is_read_on_the_segment_of_the_slew(slew, ascending):
    """Each slew is read between the two measured slews around it (below the first and above the
    last: on the end segments), whatever the order of the table."""
    table = dict(sorted(CLK_RISE.items(), reverse=not ascending))
    assert S.clk_rise_at(table, slew) == pytest.approx(lin(list(CLK_RISE), list(CLK_RISE.values()), slew))


@ORDERS
def test_negative_leakage_state_is_written_as_zero(worst_first):
    """The leakage of a state below 0 (numerical floor) is 0; one above 0 is kept."""
    vdd = CORNER.vdd
    neg, pos = -3e-15, 2e-12
    vals = {}
    for k, (d, c, q) in enumerate(S.LEAK_STATES):
        w = (neg if k % 2 else pos) if worst_first else (pos if k % 2 else neg)
        vals |= {f"lka_{k}": w, f"lkb_{k}": w, f"lq_{k}": q * vdd}
    rec = S.analyse_constraints(CORNER, [], vals)
    assert not rec["errors"]
    for k, (d, c, q) in enumerate(S.LEAK_STATES):
        w = vals[f"lkb_{k}"]
        assert rec["leakage"][f"CLK={c},D={d},Q={q}"] == (0.0 if w < 0 else pytest.approx(w * 1e9))


def test_dff_pin_copy_reads_the_least_and_greatest_q():
    """The CLK / D pin copies check that Q stayed put from its least and greatest value."""
    x = D.Extracted("dff_x1", Path("dff_x1.sub.spice"), ["VDD", "VMID", "VSS", "CLK", "D", "Q"])
    mp = pytest.MonkeyPatch()
    mp.setattr(D, "header", lambda corner, title: [f"* {title}"])
    try:
        deck = S.main_deck(x, CORNER, "pins")
    finally:
        mp.undo()
    lows = [ln for ln in deck if ln.startswith("meas tran qmin_")]
    highs = [ln for ln in deck if ln.startswith("meas tran qmax_")]
    assert lows and len(lows) == len(highs)
    assert all(" min v(q" in ln for ln in lows) and all(" max v(q" in ln for ln in highs)


# ---- static: the nearest level; the full swing of a pin without an arc ---------------------------
def fake_cell(tmp: Path, ternary=(), pins=None, legal=None):
    """A cell of the given pins; its schematic (the checker's levels) in ``tmp``."""
    pins = pins or {"A": "input", "Y": "output"}
    cdl = tmp / "x.cdl"
    cdl.write_text("*.PINLEVELS " + " ".join(f"{p}={'VSS,VMID,VDD' if p in ternary else 'VSS,VDD'}" for p in pins)
                   + f"\n.subckt x {' '.join(pins)} VDD VSS VMID\n.ends\n")
    return SimpleNamespace(name="x", pins=pins, cdl=cdl, complement={}, legal=legal)


@pytest.mark.parametrize("ternary,v,want", [
    ((), 0.1, "0"), ((), 1.7, "1"),
    (("Y",), 0.1, "T"), (("Y",), 0.85, "0"), (("Y",), 1.75, "1")])
def test_output_level_is_the_nearest_level(tmp_path, ternary, v, want):
    """The nearest level is the first of the cell's levels for some voltages and the last for
    others."""
    assert ST.decode(fake_cell(tmp_path, ternary), "Y", v, CORNER) == want


def test_pin_without_a_change_of_its_own_swings_from_its_lowest_to_its_highest_level(tmp_path):
    """A ternary A and a binary EN that never change alone (EN = 1 is illegal, and A leaves T
    only with EN = 1): each gets one capacitance group from its lowest to its highest level, the
    other input at its lowest."""
    c = fake_cell(tmp_path, ("A",), {"A": "input", "EN": "input", "Y": "output"},
                  legal=lambda s: s["EN"] == "0" and s["A"] == "T")
    got = {g.pin: (g.a, g.b, g.side, g.cap_only) for g in ST.groups(c)}
    assert got == {"A": ("T", "1", {"EN": "0"}, True), "EN": ("0", "1", {"A": "T"}, True)}


def test_pin_without_an_arc_gets_the_group_of_its_full_swing(tmp_path):
    """A ternary pin whose every change leaves the output alone: of its groups the one from its
    lowest to its highest level with the other inputs at their lowest measures its capacitance."""
    c = fake_cell(tmp_path, ("A",), {"A": "input", "B": "input", "Y": "output"})
    dc = {"levels": {ST.state_key(s): {"Y": "0"} for s in ST.states(c)}}
    got = [(g.pin, g.a, g.b, g.side, g.cap_only) for g in ST.sensitizing(c, dc)]
    assert got == [("A", "T", "1", {"B": "0"}, True), ("B", "0", "1", {"A": "T"}, True)]


# ---- measure: a deck of several cells runs to the longest stop, every run of every cell ---------
@ORDERS
def test_deck_runs_to_the_longest_stop_and_the_most_runs(worst_first):
    short = D.Part([], [], [], [([f"alter s{i}"], [f"meas s{i}"]) for i in range(1)], 5.0, {})
    long = D.Part([], [], [], [([f"alter l{i}"], [f"meas l{i}"]) for i in range(3)], 20.0, {})
    mp = pytest.MonkeyPatch()
    mp.setattr(D, "header", lambda corner, title: [f"* {title}"])
    try:
        deck = M._deck(CORNER, "t", [], {}, ordered(long, short, worst_first))
    finally:
        mp.undo()
    trans = [ln for ln in deck if ln.startswith("tran ")]
    assert trans == [f"tran {D.TSTEP} 20n"] * 3
    assert {ln for ln in deck if ln.startswith(("alter", "meas"))} == {
        f"{k} {c}{i}" for k in ("alter", "meas") for c, n in (("s", 1), ("l", 3)) for i in range(n)}


# ---- cli: the worst point of each entry type and of each cell -----------------------------------
def point(entry: str, where: str, ok: bool, excess: float | None) -> dict:
    p = {"cell": "inv_x1", "corner": CORNER.name, "entry": entry, "where": where, "lib": 1.0, "meas": 1.0,
         "err": None if excess is None else 0.01, "tol": "t", "ok": ok}
    return p if excess is None else p | {"excess": excess}


PAIRS = [  # (worst, better) of one entry type
    (point("cell_rise", "far", True, 0.8), point("cell_rise", "near", True, 0.3)),
    (point("fall_power", "past", False, 1.7), point("fall_power", "inside", True, 0.9)),
    (point("arc", "missing", False, None), point("arc", "there", True, None)),
    (point("index", "off", False, None), point("index", "close", True, 0.9)),
]


@ORDERS
def test_summary_keeps_the_worst_point_of_each_entry(worst_first):
    pts = [p for w, b in PAIRS for p in ordered(w, b, worst_first)]
    summ = cli.summary(pts)
    for w, _ in PAIRS:
        s = summ[w["entry"]]
        assert s["worst"]["where"] == w["where"] and s["worst_excess"] == w.get("excess", float("inf")), s


@ORDERS
@pytest.mark.parametrize("worst,better", PAIRS[:2] + [(point("arc", "missing", False, None),
                                                       point("cell_rise", "near", True, 0.9))])
def test_cell_line_names_the_worst_point(worst, better, worst_first):
    line = cli.cell_line("inv_x1", CORNER.name, ordered(worst, better, worst_first))
    assert f"worst {worst['entry']} {cli.error_text(worst)}" in line, line
