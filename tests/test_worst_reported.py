"""Every reported or judged worst, least or greatest value outside the characterizer and the
Liberty checker, fed unequal items in both orders (the worst first and the worst last): the
kit comparison's slowest arcs and largest input capacitance and its worse / better lists; the
structures' slower edges and steps, the ring's periods, extremes and supply window, the array's
DC level; the XOR's least areas and its equal / contained verdicts; the verdicts over rows,
cycles, runs, structures, corners and cells. No simulation: measured-like records go straight
into the selections."""
from __future__ import annotations

import re
from types import SimpleNamespace

import pytest

from evtrit import abut, cells, cli
from evtrit.bench import compare as C
from evtrit.bench import logic, sequential
from evtrit.bench.logic import SimResult
from evtrit.flow import TAP_GROUP
from evtrit.structures import designs, macro, run, sheet
from evtrit.structures import sim as ssim
from evtrit.structures.sheet import SS, TT
from evtrit.verify import spice, xor

BOTH = pytest.mark.parametrize("first", [True, False], ids=["worst_first", "worst_last"])
TT_C = spice.corner("tt")


def _rel(x: float):
    """Equal within 1e-6 of x, however small x is (no absolute tolerance: figures in s and F)."""
    return pytest.approx(x, rel=1e-6, abs=0)


def _order(items: list, first: bool) -> list:
    """items with the worst one (items[0]) first or last."""
    return list(items) if first else list(items[1:]) + [items[0]]


# ---- the kit comparison (bench/compare.py) ----------------------------------------------------
def _arc(tp_rise, tp_fall, slew_rise, slew_fall, cin_rise=1e-15, cin_fall=1e-15):
    return {"tp_rise": tp_rise, "tp_fall": tp_fall, "slew_rise": slew_rise, "slew_fall": slew_fall,
            "cin_rise": cin_rise, "cin_fall": cin_fall, "e_rise": 1e-15, "e_fall": 1e-15}


def _side(arcs: dict) -> dict:
    return {"area_um2": 5.0, "leak": [1e-12], "arcs": arcs}


@pytest.mark.parametrize("slow", ["A", "B"])
def test_compare_reports_the_slowest_arc_of_each_quantity_per_load(slow):
    """Each quantity's worst over the input pins, each on its own (the rise worst on one pin, the
    fall on the other) and each load on its own (the 15 fF arcs are 10x slower than FO4)."""
    arcs = {}
    for pin in ("A", "B"):                      # the slow pin first (A) or last (B)
        for load, sc in (("fo4", 1.0), ("15f", 10.0)):
            k = 2.0 if pin == slow else 1.0
            arcs[f"{pin}_{load}"] = _arc(k * 10e-12 * sc, (3 - k) * 20e-12 * sc, k * 30e-12 * sc, (3 - k) * 40e-12 * sc)
    out = C.summarize(C.pair("nand2_x1"), _side(arcs))
    for load, sc in (("fo4", 1.0), ("15f", 10.0)):
        assert out[f"tp_rise_{load}"] == _rel(20e-12 * sc)
        assert out[f"tp_fall_{load}"] == _rel(40e-12 * sc)
        assert out[f"slew_rise_{load}"] == _rel(60e-12 * sc)
        assert out[f"slew_fall_{load}"] == _rel(80e-12 * sc)


@pytest.mark.parametrize("missing", ["A", "B"])
def test_compare_reports_no_worst_when_one_arc_lacks_the_edge(missing):
    """An edge that never completed on one pin: the worst over the pins is not known."""
    arcs = {f"{p}_15f": _arc(10e-12, 10e-12, 10e-12, 10e-12) for p in ("A", "B")}
    del arcs[f"{missing}_15f"]["tp_rise"]
    out = C.summarize(C.pair("nand2_x1"), _side(arcs))
    assert out["tp_rise_15f"] is None and out["tp_fall_15f"] == _rel(10e-12)


@BOTH
def test_compare_input_capacitance_is_the_largest_pin_mean(first):
    """The largest over the pins of each pin's mean of rise and fall: B (2.5 fF both edges) over
    A (1 and 3 fF: the single largest edge, but a smaller mean) and EN (1 fF)."""
    pins = _order([("B", 2.5, 2.5), ("A", 1.0, 3.0), ("EN", 1.0, 1.0)], first)
    arcs = {f"{p}_15f": _arc(1e-12, 1e-12, 1e-12, 1e-12, r * 1e-15, f * 1e-15) for p, r, f in pins}
    assert C.summarize(C.pair("iso_clamplo"), _side(arcs))["cin_F"] == _rel(2.5e-15)


WHY_KEYS = ("tp_rise_fo4", "tp_fall_fo4", "e_fo4", "e_15f", "leak_W", "area_um2")


def _why_line(ratios: list[tuple[str, float]], key: str, what: str) -> tuple[list[str], list[str]]:
    """The worse and better lists of one quantity in the report, ours / kit = ratio per pair."""
    R = {}
    for n, x in ratios:
        base = {k: 1.0 for k in WHY_KEYS} | {"cin_F": 1e-15, "devices": {"n": [], "p": []}}
        R[f"{n}@tt"] = {"pair": n, "kit_cell": f"{C.KIT_LIB}__{n}_k", "ours": base | {key: x}, "kit": dict(base)}
    lines = C._why({"results": R}, [n for n, _ in ratios], "tt")
    line = next(ln for ln in lines if ln.startswith(f"* **{what}**"))
    m = re.search(r"worse \(>5%\) for (.*); better \(by >5%\) for (.*)\.$", line)
    return [] if m.group(1) == "none" else m.group(1).split(", "), [] if m.group(2) == "none" else m.group(2).split(", ")


@pytest.mark.parametrize("key,what", [("tp_rise_fo4", "FO4 rise delay"), ("tp_fall_fo4", "FO4 fall delay"),
                                      ("e_fo4", "FO4 energy"), ("e_15f", "internal energy at 15 fF"),
                                      ("leak_W", "leakage"), ("area_um2", "area")])
@BOTH
def test_compare_worse_list_holds_every_pair_worse_by_more_than_5_percent(key, what, first):
    ratios = _order([("p_slow", 1.30), ("p_worse", 1.06), ("p_near", 1.04), ("p_even", 1.0), ("p_close", 0.96),
                     ("p_better", 0.94), ("p_fast", 0.70)], first)
    worse, better = _why_line(ratios, key, what)
    assert sorted(worse) == ["p_slow 1.30x", "p_worse 1.06x"]
    assert sorted(better) == ["p_better 0.94x", "p_fast 0.70x"]


# ---- the structures' benches (structures/sim.py) ----------------------------------------------
@BOTH
def test_array_select_delay_is_the_slower_step(first):
    steps = _order([{"step": "column", "delay_ns": 9.0}, {"step": "row", "delay_ns": 5.0}], first)
    assert ssim.select_delay(steps) == 9.0
    steps[0 if first else 1]["delay_ns"] = None     # the slower step not measured: no figure
    assert ssim.select_delay(steps) is None


@BOTH
def test_readout_bandwidth_and_delay_from_the_slower_edge(first):
    """f_max = 1 / (4 x the slower 10-90 % edge); the IN to OUT delay the slower of the two."""
    tr, tf = (2e-9, 1e-9) if first else (1e-9, 2e-9)
    d1, d2 = (0.7e-9, 0.4e-9) if first else (0.4e-9, 0.7e-9)
    r = ssim.readout_figures({"tr": tr, "tf": tf, "tpd1": d1, "tpd2": d2})
    assert r["f_max_MHz"] == pytest.approx(125.0)
    assert r["t_pd_ns"] == pytest.approx(0.7)
    assert (r["t_rise_ns"], r["t_fall_ns"]) == pytest.approx((tr * 1e9, tf * 1e9))


@pytest.mark.parametrize("lost", ["tpd1", "tpd2", "tr"])
def test_readout_gives_no_worst_of_a_missing_edge(lost):
    vals = {"tr": 1e-9, "tf": 2e-9, "tpd1": 0.4e-9, "tpd2": 0.7e-9}
    del vals[lost]
    r = ssim.readout_figures(vals)
    if lost == "tr":
        assert "f_max_MHz" not in r and r["t_pd_ns"] == pytest.approx(0.7)
    else:
        assert r["t_pd_ns"] is None and r["f_max_MHz"] == pytest.approx(125.0)


@pytest.mark.parametrize("ascending", [True, False])
def test_ring_period_runs_to_the_last_rise_the_run_holds(ascending):
    rises = sorted({1, 2, 3, 4, 6, 11}, reverse=not ascending)
    vals = {f"tr_{k}": k * 1e-9 for k in (1, 2, 3, 4, 6)}          # tr_11 past the end of the run
    assert ssim.last_rise(vals, rises) == 6
    assert ssim.last_rise({}, rises) == 0


@pytest.mark.parametrize("early", [0.5, 3.0], ids=["short_first", "long_first"])
def test_divided_output_period_is_the_last_full_one(early):
    """Crossings whose first period (partial: the counter's power-up state) is shorter or longer
    than the rest: the last full period (the last crossing and the one two before it) counts."""
    c = [0.0, early, early + 1.0]
    c += [c[-1] + 1.0 * k for k in range(1, 5)]
    c = [t * 1e-9 for t in c]
    r = ssim.last_period(c)
    assert r["f_MHz"] == pytest.approx(500.0) and r["window_ns"] == pytest.approx([c[-3] * 1e9, c[-1] * 1e9])
    assert ssim.last_period(c[:2]) == {"f_MHz": None, "crossings": 2}


def test_supply_window_is_out_s_last_full_period():
    c = [1.0, 1.5, 3.0, 5.0, 7.0]
    assert ssim.supply_window(c, 0.1, 0.9) == (3.0, 7.0)
    assert ssim.supply_window(c[:2], 0.1, 0.9) == (0.1, 0.9)


@pytest.mark.parametrize("side", [-1, +1], ids=["nearest_below", "nearest_above"])
def test_array_dc_level_is_the_swept_point_nearest_to_its_vector(side):
    k = 3
    pts = [(2.0, 0.0), (k - ssim.DC_HOLD, 0.40), (k + side * 0.05, 0.90), (k - side * 0.2, 0.50),
           (k + ssim.DC_HOLD, 0.60), (4.0, 1.8)]
    assert ssim.dc_level(pts, k) == 0.90
    assert ssim.dc_level(list(reversed(pts)), k) == 0.90
    assert ssim.dc_level([(2.0, 0.0), (4.0, 1.8)], k) is None          # no point in the flat region


def _edges(rows_rise):
    def rows(ts):
        return [{"tap": k, "node_ps": n, "pin_ps": p, "node_step_ps": 100.0, "pin_step_ps": 100.0}
                for k, (n, p) in enumerate(ts, 1)]
    return {"rise": rows(rows_rise), "fall": rows([(5100, 5200), (10200, 10300)])}


@pytest.mark.parametrize("where", ["node_first", "pin_first", "node_last", "pin_last"])
def test_chain_rise_end_is_the_latest_crossing_of_the_rise(where):
    """The rise leaves the chain at its latest crossing, node or pin, wherever it sits; 1 ps past
    the limit fails, 1 ps inside passes."""
    half = 40.0
    end = (half - ssim.EDGE_GAP_NS) * 1e3
    for late, ok in ((end + 1, False), (end - 1, True)):
        rows = [(5000, 5050), (10000, 10050)]
        i = 0 if where.endswith("first") else 1
        rows[i] = (late, 5050) if where.startswith("node") else (5000, late)
        assert ssim.chain_ok(_edges(rows), half) == ok, (where, late)


@pytest.mark.parametrize("kind", ["binary", "ternary"])
@pytest.mark.parametrize("k", [1, 2, 8])
def test_ring_run_holds_both_the_ring_s_rises_and_the_last_divider(kind, k):
    p = 10.0
    ts, T = ssim.ring_time_ns(p, k, kind)
    assert T - ts >= ssim.RING_RISES[kind] * p - 1e-9
    assert T - ts >= (1.5 * 2 ** k + 1) * p - 1e-9


@BOTH
def test_ring_is_run_again_while_any_divided_output_is_unmeasured(first, monkeypatch):
    """The run is long enough only when every divided output and OUT toggled in it: one divider
    of three without a period, first or last, gets the longer run."""
    runs = []

    def fake(d, ext, corner, workdir, ts, T):
        runs.append(T)
        div = _order([{"f_MHz": None if len(runs) == 1 else 20.0}, {"f_MHz": 10.0}, {"f_MHz": 5.0}], first)
        return {"f_MHz": 40.0, "divided": div, "out": {"f_MHz": 5.0}}
    monkeypatch.setattr(ssim, "_ring_run", fake)
    monkeypatch.setattr(designs, "loop_period_ns", lambda *a: 10.0)
    d = SimpleNamespace(meta={"ternary": False, "dividers": 3, "loop": []}, insts=[])
    assert ssim.ring(d, None, TT_C, None)["runs"] == 2 == len(runs)


@pytest.mark.parametrize("f", [1.0, 9.99, 10.0, 10.01, 20.0, 20.01, 39.99, 40.0, 99.3, 1228.0])
def test_ring_divider_count_is_the_least_that_reaches_the_out_rate(f):
    k = designs.divider_count(f)
    assert k >= 1 and f / 2 ** k <= designs.OUT_MAX_MHZ
    assert k == 1 or f / 2 ** (k - 1) > designs.OUT_MAX_MHZ       # one stage fewer would not do


# -- the ring's run on a stand-in simulator: the deck's own measurements of extremes -------------
P_NS, K_DIV = 1.0, 2
VLO, VHI, OLO, OHI = 0.05, 1.75, 0.02, 1.78


def _square(t, t0, per, lo, hi, edge=0.02e-9, glitch=None):
    if glitch and glitch[0] <= t < glitch[1]:
        return hi
    if t < t0:
        return lo
    x, h = (t - t0) % per, per / 2
    if x < edge:
        return lo + (hi - lo) * x / edge
    if x < h:
        return hi
    if x < h + edge:
        return hi - (hi - lo) * (x - h) / edge
    return lo


def _fake_ngspice(ts_ns: float):
    """ngspice's meas (WHEN .. RISE, MAX, MIN, FIND, AVG) and wrdata on known waveforms: the ring's
    tap node a triangle VLO..VHI of period P_NS; the divided outputs and OUT square waves of period
    P_NS x 2^k with a glitch after settling; I(VDD) growing with time (so that the window matters)."""
    P = P_NS * 1e-9
    t0, g = (ts_ns + 0.4) * 1e-9, ((ts_ns + 0.1) * 1e-9, (ts_ns + 0.13) * 1e-9)
    waves = {"v(xdut.n5)": lambda t: VLO + (VHI - VLO) * (1 - abs(2 * ((t / P) % 1) - 1)),
             "v(out)": lambda t: _square(t, t0, P * 2 ** K_DIV, OLO, OHI, glitch=g),
             "i(vvdd)": lambda t: -(100e-6 + 1e-6 * t * 1e9), "i(vvmid)": lambda t: -2e-6,
             "i(vvss)": lambda t: 100e-6}
    for k in range(1, K_DIV + 1):
        waves[f"v(xdut.c{k})"] = (lambda kk: lambda t: _square(t, t0, P * 2 ** kk, 0.0, 1.8, glitch=g))(k)

    def sec(x):
        return float(x[:-1]) * 1e-9 if x.endswith("n") else float(x)

    def fake(deck, workdir, name, spiceinit=None):
        T = sec(re.search(r"^\.tran \S+ (\S+)", deck, re.M).group(1))
        tt = [i * 0.002e-9 for i in range(int(T / 0.002e-9) + 1)]
        vals = {}
        for ln in deck.splitlines():
            f = ln.split()
            if f and f[0] == "wrdata":
                with open(f"{workdir}/{f[1]}", "w") as fh:
                    for t in tt:
                        fh.write(" ".join(f"{t:.9e} {waves[e.lower()](t):.9e}" for e in f[2:]) + "\n")
            if f[:2] != ["meas", "tran"]:
                continue
            key, kind = f[2], f[3]
            kw = dict(x.split("=", 1) for x in f[4:] if "=" in x and not x.startswith(("v(", "i(")))
            if kind == "WHEN":
                expr, level = f[4].split("=")
                w, level, n = waves[expr.lower()], float(level), int(kw["RISE"])
                ups = [a + (b - a) * (level - w(a)) / (w(b) - w(a)) for a, b in zip(tt, tt[1:])
                       if a >= sec(kw["TD"]) and w(a) < level <= w(b)]
                if len(ups) >= n:
                    vals[key] = ups[n - 1]
                continue
            w = waves[f[4].lower()]
            if kind == "FIND":
                vals[key] = w(sec(kw["AT"]))
                continue
            ys = [w(t) for t in tt if sec(kw["FROM"]) <= t <= sec(kw["TO"])]
            vals[key] = {"MAX": max(ys), "MIN": min(ys), "AVG": sum(ys) / len(ys)}[kind]
        return vals, ""
    return fake


def test_ring_reports_the_measured_extremes_periods_and_window(tmp_path, monkeypatch):
    ts, T = ssim.ring_time_ns(P_NS, K_DIV, "binary")
    monkeypatch.setattr(ssim, "run_deck", _fake_ngspice(ts))
    d = SimpleNamespace(name="ro_t", meta={"ternary": False, "tap": "n5", "dividers": K_DIV,
                                           "divided": [f"c{k}" for k in range(K_DIV + 1)]})
    ext = SimpleNamespace(cell="ro_t", ports=["EN", "OUT", "VDD", "VSS", "VMID"], pex_spice="ro_t.spice")
    r = ssim._ring_run(d, ext, TT_C, tmp_path, ts, T)
    assert (r["vmin"], r["vmax"]) == pytest.approx((VLO, VHI), abs=0.01)
    assert (r["out"]["vmin"], r["out"]["vmax"]) == pytest.approx((OLO, OHI), abs=1e-6)
    assert r["period_ns"] == pytest.approx(P_NS, rel=1e-3) and r["periods_measured"] >= 5
    assert r["rail_to_rail"] and r["divider_ok"] and r["out_ok"]
    for dv in r["divided"] + [r["out"]]:
        assert dv["f_MHz"] == pytest.approx(1e3 / (P_NS * 2 ** dv["k"]), rel=1e-3)
    # the supply window is OUT's last full period: 2^K ring periods ending at OUT's last crossing
    w0, w1 = r["supply_window_ns"]
    assert w1 - w0 == pytest.approx(P_NS * 2 ** K_DIV, rel=1e-3) and w1 > T - P_NS * 2 ** (K_DIV - 1)
    assert r["idd_uA"] == pytest.approx(100.0 + (w0 + w1) / 2, rel=1e-3)


# ---- the XOR of our cells against the kit's (verify/xor.py) -----------------------------------
def _pairs():
    """Areas in dbu2; of each kind the first pair holds the least: XOR at the origin (b), the
    uncovered area of a device-bearing kit cell (a, MX), the XOR of one without devices (fill,
    R0 y=0.340)."""
    return [
        {"kit": f"{xor.KIT_LIB}__b", "xor0": 2e6, "placed": [["R0 y=0.000", 4e6], ["MX y=0.170", 2.5e6]],
         "placements": 2, "devices": True},
        {"kit": f"{xor.KIT_LIB}__a", "xor0": 5e6, "placed": [["R0 y=0.000", 3e6], ["MX y=0.000", 1e6]],
         "placements": 2, "devices": True},
        {"kit": f"{xor.KIT_LIB}__fill", "xor0": 9e6, "placed": [["R0 y=0.340", 0.7e6], ["MX y=0.000", 8e6]],
         "placements": 2, "devices": False},
        {"kit": f"{xor.KIT_LIB}__c", "xor0": 6e6, "placed": [["R0 y=0.000", 7e6], ["MX y=0.000", 6e6]],
         "placements": 2, "devices": True},
        {"kit": f"{xor.KIT_LIB}__tap", "xor0": 8e6, "placed": [["R0 y=0.000", 1.5e6], ["MX y=0.170", 0.9e6]],
         "placements": 2, "devices": False},
    ]


@BOTH
@pytest.mark.parametrize("flip", [False, True], ids=["placed_fwd", "placed_rev"])
def test_xor_reports_the_least_areas_over_pairs_and_placements(first, flip):
    pairs = _pairs() if first else _pairs()[::-1]
    if flip:
        for p in pairs:
            p["placed"].reverse()
    c = xor.judge("ours", 3, pairs, 0.0)
    assert (c.min_xor_um2, c.min_xor_kit) == (2.0, "b")
    assert (c.min_uncovered_um2, c.min_uncovered_at) == (1.0, "a MX y=0.000")
    assert (c.min_xor_placed_um2, c.min_xor_placed_at) == (0.7, "fill R0 y=0.340")
    assert c.clean and c.kit_compared == 5 and c.placements == 10


@BOTH
@pytest.mark.parametrize("how", ["origin", "contained", "placed_equal"])
def test_xor_one_copy_among_many_kit_cells_fails(first, how):
    """One pair of several (first or last, at its first or last placement) holds the kit cell."""
    pairs = _pairs()
    bad = pairs[{"origin": 0, "contained": 1, "placed_equal": 2}[how]]
    if how == "origin":
        bad["xor0"] = 0.0
    else:
        bad["placed"][-1 if first else 0][1] = 0.0
    pairs = _order([bad] + [p for p in pairs if p is not bad], first)
    c = xor.judge("ours", 3, pairs, 0.0)
    assert not c.clean
    kn = bad["kit"].removeprefix(f"{xor.KIT_LIB}__")
    at = bad["placed"][-1 if first else 0][0]
    assert {"origin": c.equal == [kn], "contained": c.contained == [f"{kn} {at}"],
            "placed_equal": c.equal == [f"{kn} {at}"]}[how], c.line()


@BOTH
def test_xor_summary_states_the_smallest_xor_and_fails_on_one_cell(first):
    cs = [xor.CellXor(n, 3, 1, min_xor_um2=v) for n, v in _order([("c1", 1.5), ("c2", 3.0), ("c3", 2.0)], first)]
    res = xor.XorResult(cs, 0.0, 400, 3, 120, 1.0, [0.0])
    assert res.clean and "smallest XOR 1.500 um2" in res.summary()
    (cs[0] if first else cs[-1]).contained.append("inv_1 MX y=0.000")
    assert not res.clean and [c.cell for c in res.failures] == ["c1"]


# ---- verdicts over rows, cycles, runs, structures, corners and cells ---------------------------
@BOTH
def test_truth_verdict_fails_on_one_wrong_input_value(first):
    c = cells.get("nand2_x1")
    vecs = [{"A": a, "B": b} for a in "01" for b in "01"]
    expect = [{"Y": "0" if v == {"A": "1", "B": "1"} else "1"} for v in vecs]
    vals = {f"s{k}_y": TT_C.vdd * int(e["Y"]) for k, e in enumerate(expect)}
    assert logic.judge_truth(c, TT_C, vecs, expect, vals).ok
    k = 0 if first else len(vecs) - 1
    vals[f"s{k}_y"] = TT_C.vdd - vals[f"s{k}_y"]
    r = logic.judge_truth(c, TT_C, vecs, expect, vals)
    assert not r.ok and [x["ok"] for x in r.rows] == [i != k for i in range(len(vecs))]


@BOTH
def test_sequential_verdict_fails_on_one_wrong_cycle(first):
    c = cells.get("dff_x1")
    stim = sequential.stimulus(c)
    expect = [{"Q": str(v["D"])} for v in stim]
    vals = {f"s{k}_q": TT_C.vdd * v["D"] for k, v in enumerate(stim)}
    assert sequential.judge_cycles(c, TT_C, stim, expect, vals, 4.0).ok
    k = 0 if first else len(stim) - 1
    vals[f"s{k}_q"] = TT_C.vdd - vals[f"s{k}_q"]
    assert not sequential.judge_cycles(c, TT_C, stim, expect, vals, 4.0).ok


@BOTH
def test_abutment_check_sees_the_longest_run_between_tap_groups(first):
    g = list(TAP_GROUP)
    sites = {t: 1 for t in TAP_GROUP} | {"a": 30, "b": abut.RUN_SITES - 29, "c": 10}
    long_run, short = ["a", "b"], ["c"]
    runs = [long_run, short, short] if first else [short, short, long_run]
    row = g + [x for r in runs for x in r + g]
    with pytest.raises(AssertionError, match=f"a run of {abut.RUN_SITES + 1} sites"):
        abut._check_runs([row], sites)
    abut._check_runs([g + ["a"] + g + ["c"] + g], sites)


@pytest.mark.parametrize("kind", ["chain", "array"])
@pytest.mark.parametrize("bad", [TT, SS])
def test_structure_verdict_fails_on_one_corner(kind, bad):
    d = SimpleNamespace(kind=kind, meta={"cell": "inv_x1"})
    s = {"corners": {c: {"ok": c != bad} for c in (TT, SS)}}
    assert not run._sim_ok(d, s)
    assert run._sim_ok(d, {"corners": {c: {"ok": True} for c in (TT, SS)}})


@BOTH
def test_macro_verdict_fails_on_one_structure(first):
    recs = _order([{"name": "bad", "ok": False}, {"name": "s1", "ok": True}, {"name": "s2", "ok": True}], first)
    assert not macro.macro_ok({"structures": recs, "macro": {}})
    assert macro.macro_ok({"structures": [dict(r, ok=True) for r in recs], "macro": {}})
    assert not macro.macro_ok({"structures": [dict(r, ok=True) for r in recs]})    # not composed


def _ro_record(r2r: dict) -> dict:
    cs = {c: {"corner": c, "f_MHz": 100.0, "f_out_MHz": 25.0, "vend": None, "vmin": 0.0, "vmax": 1.8,
              "rail_to_rail": r2r[c], "idd_uA": 40.0, "imid_uA": 1.0, "divided": [],
              "out": {"k": 2, "node": "OUT", "f_MHz": 25.0, "vmin": 0.0, "vmax": 1.8}} for c in (TT, SS)}
    return {"name": "ro_inv_x1_5", "kind": "ro", "ok": True, "ports": {"EN": "input", "OUT": "output"},
            "meta": {"held": "n0 = 0", "dividers": 2, "tap": "n5", "stages": 5, "cell": "inv_x1"},
            "sim": {"corners": cs}}


@pytest.mark.parametrize("bad", [TT, SS])
def test_sheet_calls_a_ring_rail_to_rail_only_at_every_corner(bad):
    def note(r2r):
        rows = {r["quantity"]: r for r in sheet.rows({"structures": [_ro_record(r2r)]})}
        return rows["ring swing (min / max)"]["notes"]
    assert note({TT: True, SS: True}) == "rail to rail"
    assert note({c: c != bad for c in (TT, SS)}).startswith("NOT rail to rail")


@BOTH
def test_check_command_fails_on_one_failing_cell(first, tmp_path, monkeypatch):
    from evtrit import flow, report
    names = ["inv_x1", "nand2_x1", "nor2_x1"]
    recs = _order([{"cell": "inv_x1", "ok": False}, {"cell": "nand2_x1", "ok": True},
                   {"cell": "nor2_x1", "ok": True}], first)
    monkeypatch.setattr(flow, "run_checks", lambda n, j, b: recs)
    monkeypatch.setattr(report, "write_status", lambda *a: None)
    monkeypatch.setattr(report, "table", lambda r: "")
    assert cli.main(["check", *names, "--build", str(tmp_path)]) == 1
    recs[0 if first else -1]["ok"] = True
    assert cli.main(["check", *names, "--build", str(tmp_path)]) == 0


@pytest.mark.parametrize("bad", [TT, SS])
def test_sim_command_fails_on_one_corner(bad, tmp_path, monkeypatch):
    from evtrit import flow
    from evtrit.bench import ternary
    ex = SimpleNamespace(n_dev=1, n_res=1, n_cap=1)
    monkeypatch.setattr(flow, "extracted", lambda name, wd: (None, ex))
    monkeypatch.setattr(ternary, "check", lambda c, e, cor, wd, full=False: SimResult(c.name, cor.name, cor.name != bad, ""))
    monkeypatch.setattr(ternary, "report", lambda c, res, bench: "")
    args = ["sim", "sti_subrail", "--corners", "tt,ss", "--out", str(tmp_path / "o"), "--build", str(tmp_path / "b")]
    assert cli.main(args) == 1
    monkeypatch.setattr(ternary, "check", lambda c, e, cor, wd, full=False: SimResult(c.name, cor.name, True, ""))
    assert cli.main(args) == 0
