"""Every selection the characterizer makes when it reduces several measured values to the one it
writes in the Liberty (the definitions: src/evtrit/charlib/__init__.py), each driven with inputs
whose right answer differs from every plausible wrong one (the smallest instead of the largest,
the first or the last measured instead of the worst, a mean instead of the worst or the worst
instead of a mean, one direction or one arc left out, the wrong table row or load, the state
before instead of the one after):

* a combinational table entry (cell_rise, rise_transition, rise_power, ...): the largest over
  every measured edge of its direction (output rising: T->0, 0->+1, T->+1) and every sensitizing
  side-input vector of the arc (``combinational.keep_worst`` inside ``combinational.measure``);
* max_capacitance: the worst transition over every arc and both directions at the largest input
  slew, its first crossing of default_max_transition, linear, clamped to the table (``limits``);
* input capacitance: rise and fall each the mean over slews and groups at the smallest load,
  capacitance their mean (``capacitance``, collected by ``combinational`` and ``sequential``);
* leakage of a state: the sum over every source (VDD, VMID, the input drivers), floored at 0;
  cell_leakage_power the mean over the states; a leakage_power group the mean over the ternary
  pins' states of its binary ``when`` (``leakage``, ``views.liberty``);
* the Liberty function: the prime implicant covering the most minterms still uncovered (then the
  fewest literals), and the shorter of the on-set's and the complemented off-set's forms
  (``plan.best_prime``, ``plan.shorter_form``).

The flip-flop's selections: tests/test_worst_charlib_dff.py. No simulator runs here: ``measure``
reads synthetic piecewise-linear waveforms (tests/cases/synthetic.py). The committed libraries
are checked for the same selections among their own entries. This file does not import the
independent checker (evtrit.libcheck)."""
from __future__ import annotations

import random
import re
import statistics

import pytest

from evtrit import cells
from evtrit.bench.levels import level_volts
from evtrit.charlib import CharError, capacitance, leakage, limits
from evtrit.charlib import combinational as CB
from evtrit.charlib import plan as PL
from evtrit.charlib.grid import LOADS_X1_PF, MAX_TRANSITION_NS, SLEWS_NS, loads_pf
from evtrit.charlib.plan import ORDER, plan
from evtrit.verify import spice
from evtrit.views import liberty
from synthetic import PWL, max_cap_here, sample

TT = spice.CORNERS["tt"]
PS = 1e-12
NS = 1e-9


# ---- the combinational bench, synthetic: tclamp0 (ternary A, binary EN) ------------------------
# Y <- A: three level pairs (T->0, T->+1, 0->+1) with EN = 0; Y <- EN: two side-input vectors
# (A = T: Y T->0; A = +1: Y +1->0), so that every table entry of every arc has two or three
# candidates. Each candidate edge gets its own delay, transition, energy and input charge.
H_NS = 10.0                                  # the window (half period)
CELL = "tclamp0"
PASS_GROUPS = {"a_t1_en0"}                   # edges on which the switching input charges the load
C_IN_OTHER_LOADS = 1.7                       # input charge at loads other than the smallest: x1.7


def _spec(seed: int = 7):
    """Per (group, edge, slew, load): delay, transition (ns), VDD and VMID energy (J), input
    capacitance (pF). Transitions at the largest slew cross 1.5 ns between the 3rd and 4th load,
    the worst there being Y <- A rising (3rd load) and Y <- EN falling (4th)."""
    c = cells.get(CELL)
    p = plan(c)
    rnd = random.Random(seed)
    base = (0.4, 0.8, 1.1, 1.6, 2.4)
    boost = {2: ("a_t0_en0", 0), 3: ("en_01_a1", 0)}      # Y rises from T, Y falls from +1
    spec = {}
    for g in p["groups"]:
        for e in (0, 1):
            for i in range(len(SLEWS_NS)):
                c_in0 = rnd.uniform(0.001, 0.004)
                for j in range(len(loads_pf(c))):
                    tr = (base[j] * (1.25 if boost.get(j) == (g.key, e) else rnd.uniform(1.0, 1.15))
                          if i == len(SLEWS_NS) - 1 else rnd.uniform(0.05, 0.6))
                    spec[(g.key, e, i, j)] = {
                        "delay": tr / 1.2 + rnd.uniform(0.05, 0.5), "transition": tr,
                        "e_vdd": rnd.uniform(0.01, 0.08) * 1e-12, "e_vmid": rnd.uniform(0.0, 0.03) * 1e-12,
                        "c_in": c_in0 * (1 if j == 0 else C_IN_OTHER_LOADS)}
    # the operating points: every source of every state draws something, one state's sum < 0
    leak = {}
    for k, vec in enumerate(p["vectors"]):
        leak[f"leak{k}_vdd"] = -rnd.uniform(1, 5) * 1e-8
        leak[f"leak{k}_vmid"] = rnd.uniform(-3, 3) * 1e-8
        for q in p["inputs"]:
            leak[f"leak{k}_in_{q.lower()}"] = rnd.uniform(-3, 3) * 1e-8
    leak["leak1_vdd"], leak["leak1_vmid"] = 1e-8, 1e-8        # state 1: power < 0 (floored)
    return c, p, spec, leak


def _levels(c, g, e):
    """(input from, input to) volts and [(out, from, to volts)] of edge e of group g."""
    lvi = level_volts(c, g.pin, TT)
    x, y = (g.a, g.b) if e == 0 else (g.b, g.a)
    outs = []
    for o, oa, ob in g.outs:
        lo = level_volts(c, o, TT)
        outs.append((o, *((lo[oa], lo[ob]) if e == 0 else (lo[ob], lo[oa]))))
    return x, y, lvi[x], lvi[y], outs


def _waves(c, p, spec) -> dict:
    """The wrdata columns of every table point, as combinational.deck names them."""
    loads = loads_pf(c)
    H = H_NS * NS
    points = {}
    for i, slew in enumerate(SLEWS_NS):
        r = slew / 0.6 * NS
        for j, cl in enumerate(loads):
            sig = {}
            for g in p["groups"]:
                tag = g.key
                vdd, vmid = PWL(), PWL()
                sw = PWL()
                outs = {o: PWL(level_volts(c, o, TT)[oa]) for o, oa, _ in g.outs}
                for e in (0, 1):
                    s = spec[(tag, e, i, j)]
                    t_edge = CB.T_EDGE_NS * NS + e * H
                    _, _, va_in, vb_in, eo = _levels(c, g, e)
                    q_in = s["c_in"] * 1e-12 * (vb_in - va_in)
                    for o, va, vb in eo:
                        if tag in PASS_GROUPS:
                            q_in += cl * 1e-12 * (vb - va)
                        t50 = t_edge + r / 2 + s["delay"] * NS
                        half = s["transition"] / 1.2 * NS
                        outs[o].ramp(t50 - half, t50 + half, vb)
                    sw.tri(t_edge + 2 * PS, 10 * PS, -q_in)            # charge q_in delivered
                    t50 = t_edge + r / 2 + s["delay"] * NS
                    vdd.tri(t50, 50 * PS, -s["e_vdd"] / TT.vdd)
                    vmid.tri(t50 + 60 * PS, 50 * PS, -s["e_vmid"] / TT.vmid)
                sig[f"i(vdd_{tag})"], sig[f"i(vmid_{tag})"] = vdd, vmid
                sig[f"i(vin_{tag}_{g.pin})"] = sw
                for q in p["inputs"]:
                    if q != g.pin:
                        sig[f"i(vin_{tag}_{q})"] = PWL()
                for o, w in outs.items():
                    sig[f"v(o_{tag}_{o})"] = w
            points[(i, j)] = sample(sig, CB.T_EDGE_NS * NS + 2 * H)
    return points


def _static(p, leak):
    """Each state's static power per source (W), the characterizer's convention (-V I)."""
    c = cells.get(CELL)
    out = []
    for k, vec in enumerate(p["vectors"]):
        d = {"VDD": -TT.vdd * leak[f"leak{k}_vdd"], "VMID": -TT.vmid * leak[f"leak{k}_vmid"]}
        for q, v in zip(p["inputs"], vec):
            d[q] = -level_volts(c, q, TT)[v] * leak[f"leak{k}_in_{q.lower()}"]
        out.append(d)
    return out


def _expected(c, p, spec, leak):
    """Every candidate value of every table entry, and the pin capacitance samples, computed here
    from the stimulus (not by the characterizer's code)."""
    loads = loads_pf(c)
    H = H_NS * NS
    static = _static(p, leak)
    index = {v: k for k, v in enumerate(p["vectors"])}
    cand: dict = {}       # (arc, table) -> {(i, j): [(value, candidate id), ...]}
    caps: dict = {}       # pin -> {"rise": [...], "fall": [...]}
    edges: dict = {}
    for g in p["groups"]:
        side = [q for q in p["inputs"] if q != g.pin]
        for e in (0, 1):
            x, y, va_in, vb_in, eo = _levels(c, g, e)
            before, after = (g.state_a, g.state_b) if e == 0 else (g.state_b, g.state_a)
            pb = sum(static[index[before]][k] for k in ["VDD", "VMID"] + side)
            pa = sum(static[index[after]][k] for k in ["VDD", "VMID"] + side)
            for i, slew in enumerate(SLEWS_NS):
                s0 = spec[(g.key, e, i, 0)]
                q = s0["c_in"] * 1e-12 * (vb_in - va_in)
                q += sum(loads[0] * 1e-12 * (vb - va) for _, va, vb in eo) if g.key in PASS_GROUPS else 0.0
                caps.setdefault(g.pin, {"rise": [], "fall": []})[
                    "rise" if ORDER[y] > ORDER[x] else "fall"].append(q / (vb_in - va_in) * 1e12)
                for j, cl in enumerate(loads):
                    s = spec[(g.key, e, i, j)]
                    t0 = CB.T_EDGE_NS * NS + e * H - PS
                    t_in50 = t0 + PS + slew / 0.6 / 2 * NS
                    for o, va, vb in eo:
                        d = "rise" if vb > va else "fall"
                        e_load = 0.0 if g.key in PASS_GROUPS else cl * 1e-12 * (vb - va) * vb
                        e_int = (s["e_vdd"] + s["e_vmid"] - pb * (t_in50 - t0) - pa * (t0 + H - t_in50)
                                 - e_load)
                        arc = f"{o}|{g.pin}"
                        cid = (g.key, e)
                        for name, v in ((f"cell_{d}", s["delay"]), (f"{d}_transition", s["transition"]),
                                        (f"{d}_power", e_int * 1e12)):
                            cand.setdefault((arc, name), {}).setdefault((i, j), []).append((v, cid))
                        edges.setdefault(arc, set()).add(
                            f"{x}->{y}:{[k for k, v in level_volts(c, o, TT).items() if v == va][0]}->"
                            f"{[k for k, v in level_volts(c, o, TT).items() if v == vb][0]}")
    leak_nw = [max(sum(st.values()) * 1e9, 0.0) for st in static]
    return cand, caps, edges, leak_nw


@pytest.fixture(scope="module")
def comb():
    c, p, spec, leak = _spec()
    points = _waves(c, p, spec)
    res = CB.measure(c, p, TT, points, leak, H_NS)
    return c, p, spec, leak, res, _expected(c, p, spec, leak)


def test_synthetic_edges_are_unequal_in_both_orders(comb):
    """Every table entry has two or three unequal candidates (in the order they are measured),
    and every table has entries whose worst candidate is measured first and entries whose worst
    is measured last: keeping the first, the last or the smallest would differ somewhere."""
    *_, (cand, _, _, _) = comb
    assert {a for a, _ in cand} == {"Y|A", "Y|EN"}
    assert len(cand) == 12
    for key, pts in cand.items():
        assert all(len(v) >= 2 for v in pts.values()), key
        assert all(max(v)[0] > min(v)[0] for v in pts.values()), key
        at = [max(range(len(v)), key=lambda n: v[n][0]) for v in pts.values()]   # where the worst is
        firsts = at.count(0)
        lasts = sum(k == len(v) - 1 for k, v in zip(at, pts.values()))
        assert firsts > 0 and lasts > 0, (key, firsts, lasts)


def test_table_entry_is_largest_over_edges_and_side_vectors(comb):
    """cell_rise, rise_transition, rise_power, and the fall tables: each entry the largest over
    every measured edge of its direction (Y <- A: T->0, T->+1, 0->+1) and every sensitizing
    side-input vector (Y <- EN: A = T and A = +1)."""
    *_, res, (cand, _, edges, _) = comb
    assert res["unsettled"] == []
    n_l = len(loads_pf(cells.get(CELL)))
    for (arc, name), pts in cand.items():
        tab = res["arcs"][arc][name]
        assert len(tab) == len(SLEWS_NS) and all(len(row) == n_l for row in tab)
        for (i, j), vals in pts.items():
            assert tab[i][j] == pytest.approx(max(vals)[0], rel=1e-7, abs=1e-9), (arc, name, i, j, vals)
    for arc, labels in edges.items():
        assert res["arcs"][arc]["edges"] == sorted(labels)
    assert res["arcs"]["Y|A"]["pass_edges"] == ["1->T:1->T", "T->1:T->1"]
    assert "pass_edges" not in res["arcs"]["Y|EN"]


BOTH_ORDERS = pytest.mark.parametrize("worst_first", [True, False], ids=["worst_first", "worst_last"])


@BOTH_ORDERS
@pytest.mark.parametrize("vals", [(0.9, 0.3, -0.2), (-0.1, -0.5, -0.3)], ids=["positive", "negative"])
def test_table_keeps_the_largest_of_unequal_edges(worst_first, vals):
    """The fold of the measured edges into one entry keeps the largest (a negative internal
    energy too: the least negative), whether it is measured first or last."""
    seq = list(vals) if worst_first else list(vals[::-1])
    tab = [[None, None]]
    for v in seq:
        CB.keep_worst(tab, 0, 1, v)
    assert tab == [[None, max(vals)]]


def test_input_capacitance_mean_at_smallest_load(comb):
    """rise_capacitance and fall_capacitance: the mean over every slew and group of the input's
    charge / swing at the smallest load (the other loads carry 1.7x the charge); capacitance the
    mean of the two (not the larger)."""
    c, p, spec, leak, res, (_, caps, _, _) = comb
    for pin in ("A", "EN"):
        for d in ("rise", "fall"):
            assert sorted(res["cap"][pin][d]) == pytest.approx(sorted(caps[pin][d]), rel=1e-9)
    out = CB.finish(c, p, TT, dict(res, half_ns=H_NS, seconds=0.0))
    for pin in ("A", "EN"):
        r, f = statistics.mean(caps[pin]["rise"]), statistics.mean(caps[pin]["fall"])
        assert abs(r - f) > 1e-4 * max(r, f)
        got = out["pins"][pin]
        assert got["rise_capacitance"] == pytest.approx(r, rel=1e-9)
        assert got["fall_capacitance"] == pytest.approx(f, rel=1e-9)
        assert got["capacitance"] == pytest.approx((r + f) / 2, rel=1e-9)


def test_state_leakage_every_source_floored(comb):
    """A state's leakage: the sum over VDD, VMID and every input driver (-V I), 0 below 0."""
    c, p, spec, leak, res, (*_, leak_nw) = comb
    assert [v for v, _ in res["leakage"]] == p["vectors"]
    assert [nw for _, nw in res["leakage"]] == pytest.approx(leak_nw, rel=1e-9)
    assert leak_nw[1] == 0.0 and sum(x > 1.0 for x in leak_nw) >= 3
    static = _static(p, leak)
    for k in static[0]:    # every source weighs in some state: leaving one out would be seen
        assert any(abs(st[k]) > 0.05 * abs(sum(st.values())) for st in static), k


def test_max_capacitance_from_worst_arc_and_direction(comb):
    """The output's max_capacitance comes from the worst transition over both arcs (Y <- A,
    Y <- EN) and both directions at the largest slew: Y <- A rising is the worst at the load
    below the crossing and Y <- EN falling at the load above it, so that leaving out either arc
    or either direction moves the result."""
    c, p, spec, leak, res, (cand, *_) = comb
    out = CB.finish(c, p, TT, dict(res, half_ns=H_NS, seconds=0.0))
    loads = loads_pf(c)
    last = len(SLEWS_NS) - 1
    rows = {(arc, d): [max(cand[(arc, f"{d}_transition")][(last, j)])[0] for j in range(len(loads))]
            for arc in ("Y|A", "Y|EN") for d in ("rise", "fall")}
    worst = [max(r[j] for r in rows.values()) for j in range(len(loads))]
    want = max_cap_here(loads, worst)
    assert loads[2] < want < loads[3]
    assert out["pins"]["Y"]["max_capacitance"] == pytest.approx(want, rel=1e-9)
    matters = [k for k in rows if max_cap_here(loads, [max(r[j] for kk, r in rows.items() if kk != k)
                                                        for j in range(len(loads))]) != pytest.approx(want, rel=1e-9)]
    # leaving out either arc or either direction moves the result
    assert {("Y|A", "rise"), ("Y|EN", "fall")} <= set(matters), matters


def test_liberty_text_carries_the_selections(comb):
    """The cell group written from these data: each table entry the worst candidate (4 decimals,
    rows the input slews, columns the loads), the pins' mean capacitances, cell_leakage_power
    the mean over the six states, leakage_power per EN level the mean over A's three states."""
    c, p, spec, leak, res, (cand, caps, _, leak_nw) = comb
    out = CB.finish(c, p, TT, dict(res, half_ns=H_NS, seconds=0.0))
    text = liberty.cell_text(CELL, 1.0, out)
    assert f"cell_leakage_power : {statistics.mean(leak_nw):.6f};" in text
    for en in "01":
        v = statistics.mean(x for vec, x in zip(p["vectors"], leak_nw) if dict(zip(p["inputs"], vec))["EN"] == en)
        w = "EN" if en == "1" else "!EN"
        assert re.search(rf'when : "{w}";\s*value : {v:.6f};', text), (w, v)
    for pin in ("A", "EN"):
        r, f = statistics.mean(caps[pin]["rise"]), statistics.mean(caps[pin]["fall"])
        blk = re.search(rf"(?ms)^    pin \({pin}\) {{(.*?)^    }}$", text).group(1)
        assert f"capacitance : {(r + f) / 2:.6f};" in blk
        assert f"rise_capacitance : {r:.6f};" in blk and f"fall_capacitance : {f:.6f};" in blk
    ypin = re.search(r"(?ms)^    pin \(Y\) {(.*?)^    }$", text).group(1)
    for rel in ("A", "EN"):
        tg = re.search(rf'(?ms)timing \(\) {{\s*related_pin : "{rel}";(.*?)^      }}$', ypin).group(1)
        pw = re.search(rf'(?ms)internal_power \(\) {{\s*related_pin : "{rel}";(.*?)^      }}$', ypin).group(1)
        for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power"):
            body = re.search(rf"(?ms){name} \(\w+\) {{\s*values \((.*?)\);", pw if "power" in name else tg).group(1)
            got = [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]*)"', body)]
            fmt = 6 if "power" in name else 4
            for (i, j), vals in cand[(f"Y|{rel}", name)].items():
                assert got[i][j] == pytest.approx(round(max(vals)[0], fmt), abs=1.5 * 10 ** -fmt), (rel, name, i, j)


# ---- max_capacitance (limits) -------------------------------------------------------------------
def _arc(rise_last=None, fall_last=None, first_rows=0.0):
    t = {}
    for k, last in (("rise_transition", rise_last), ("fall_transition", fall_last)):
        if last is not None:
            t[k] = [[first_rows] * len(last), list(last)]
    return t


@BOTH_ORDERS
def test_worst_transition_over_arcs_and_directions(worst_first):
    """Per load, the largest entry of the largest slew's row over every arc and both directions
    (the first arc's rise, its fall, the second arc's rise are each the worst at one load); a
    None entry is no candidate."""
    a = _arc(rise_last=[1.0, 0.2, 0.3], fall_last=[0.1, 2.0, None])
    b = _arc(rise_last=[0.5, 0.4, 3.0])
    assert limits.worst_transition([a, b] if worst_first else [b, a], 3) == [1.0, 2.0, 3.0]


def test_max_capacitance_only_the_largest_slew_counts():
    """A larger transition in another row (a smaller slew) is not a candidate."""
    loads = (0.001, 0.01, 0.1)
    t = [_arc(rise_last=[0.1, 0.2, 0.3], first_rows=5.0)]
    assert limits.max_capacitance(loads, t) == loads[-1]


@BOTH_ORDERS
def test_max_capacitance_worst_of_two_arcs_interpolated(worst_first):
    """The crossing of the worst (one arc's fall) between the 2nd and 3rd load, the other arc's
    transitions smaller at every load."""
    loads = (0.001, 0.01, 0.1)
    lim = MAX_TRANSITION_NS
    worse = _arc(rise_last=[0.1, 0.3, 1.0], fall_last=[0.3, 0.9, lim + 0.6])
    better = _arc(rise_last=[0.2, 0.5, 1.4], fall_last=[0.1, 0.4, 1.0])
    want = 0.01 + (lim - 0.9) / (lim + 0.6 - 0.9) * 0.09
    t = [worse, better] if worst_first else [better, worse]
    assert limits.max_capacitance(loads, t) == pytest.approx(want, rel=1e-12)


def test_max_capacitance_first_crossing_and_limits():
    """At exactly the limit the load itself; the first crossing when the worst dips again; the
    smallest load when past the limit everywhere; the largest when never reached."""
    loads = (0.001, 0.01, 0.1, 0.2)
    lim = MAX_TRANSITION_NS
    assert limits.max_capacitance(loads, [_arc(rise_last=[0.1, lim, 2.0, 3.0])]) == pytest.approx(loads[1], rel=1e-12)
    m = limits.max_capacitance(loads, [_arc(rise_last=[0.1, lim + 0.1, 1.0, 3.0])])
    assert loads[0] < m < loads[1]
    assert limits.max_capacitance(loads, [_arc(fall_last=[lim, 2.0, 3.0, 4.0])]) == loads[0]
    assert limits.max_capacitance(loads, [_arc(fall_last=[lim + 0.5, 2.5, 3.0, 4.0])]) == loads[0]
    assert limits.max_capacitance(loads, [_arc(fall_last=[0.1, 0.2, 0.3, lim * 0.99])]) == loads[-1]
    assert limits.max_capacitance(loads, []) is None


# ---- pin capacitance and leakage (capacitance, leakage) ---------------------------------------
@BOTH_ORDERS
def test_pin_capacitance_means_of_unequal_samples(worst_first):
    """rise and fall each the mean of their samples (not the largest, first or last), and
    capacitance the mean of the two (not the larger)."""
    r, f = [6.0, 1.0, 2.0], [8.0, 4.0]
    got = capacitance.pin_capacitance({"rise": r if worst_first else r[::-1], "fall": f if worst_first else f[::-1]})
    assert got == {"rise_capacitance": 3.0, "fall_capacitance": 6.0, "capacitance": 4.5}
    assert capacitance.pin_capacitance({})["capacitance"] is None


def test_pin_capacitance_one_direction_is_a_gap():
    """Samples of one direction only must not be written as that direction / 2."""
    for s in ({"rise": [1.0]}, {"rise": [1.0], "fall": []}, {"fall": [2.0]}):
        with pytest.raises(CharError):
            capacitance.pin_capacitance(s)


def test_leakage_of_a_state_sums_every_source():
    assert leakage.leakage_nw({"VDD": 2e-9, "VMID": 3e-9, "A": -1e-9}) == pytest.approx(4.0)
    assert leakage.leakage_nw({"VDD": 1e-9, "VMID": -2e-9}) == 0.0


# ---- leakage in the Liberty (views.liberty) ----------------------------------------------------
def _leak(states_nw):
    return [{"state": dict(s), "nW": v} for s, v in states_nw]


@BOTH_ORDERS
def test_cell_leakage_is_mean_over_unequal_states(worst_first):
    """cell_leakage_power: the mean over the states, neither the largest nor the first or last."""
    leak = _leak([((("A", "1"),), 9.0), ((("A", "0"),), 1.0), ((("A", "T"),), 2.0)])
    assert liberty.cell_leakage(leak if worst_first else leak[::-1]) == pytest.approx(4.0)


@BOTH_ORDERS
def test_leakage_when_is_mean_over_ternary_states(worst_first):
    """tclamp0: one group per EN level, the mean over A's three unequal states (A is ternary),
    the largest of them measured first or last; a binary cell: one group per state, its own
    value."""
    leak = _leak([((("A", a), ("EN", en)), v) for (a, en), v in
                  zip([(a, en) for a in "1T0" for en in "01"], [6.0, 60.0, 1.0, 10.0, 2.0, 20.0])])
    leak = leak if worst_first else leak[::-1]
    assert liberty.leakage_when(leak, {"A", "Y"}) == pytest.approx({"!EN": 3.0, "EN": 30.0})
    assert list(liberty.leakage_when(leak, {"A", "Y"})) == ["!EN", "EN"]
    binary = _leak([((("A", a), ("B", b)), v) for (a, b), v in
                    zip([(a, b) for a in "01" for b in "01"], [1.0, 2.0, 3.0, 4.0])])
    assert liberty.leakage_when(binary, set()) == {"!A&!B": 1.0, "!A&B": 2.0, "A&!B": 3.0, "A&B": 4.0}
    assert liberty.leakage_when(_leak([((("A", "T"),), 1.0)]), {"A"}) == {}
    assert liberty.leakage_when([], set()) == {}


# ---- the Liberty function (plan): the greedy cover and the shorter form -------------------------
@pytest.mark.parametrize("primes,need,best", [
    ({("-", 1, 1), (0, "-", "-")}, {(0, 0, 0), (0, 0, 1), (0, 1, 0)}, (0, "-", "-")),     # best last
    ({("-", "-", 1), (0, 0, "-")}, {(0, 0, 1), (0, 1, 1), (1, 1, 1)}, ("-", "-", 1)),     # best first
    ({("-", 0, "-"), (0, 0, "-")}, {(0, 0, 1)}, ("-", 0, "-")),          # equal cover: fewer literals, first
    ({("-", 0, 1), (0, "-", "-")}, {(0, 0, 1)}, (0, "-", "-")),          # equal cover: fewer literals, last
], ids=["most_cover_last", "most_cover_first", "fewest_literals_first", "fewest_literals_last"])
def test_cover_takes_the_prime_covering_most(primes, need, best):
    """The next prime implicant of a function's cover is the one covering the most minterms
    still uncovered, then the one with the fewest literals, whatever its place in text order."""
    order = sorted(primes, key=str)
    assert (order[0] == best) != (order[-1] == best)
    assert PL.best_prime(primes, need) == best


@pytest.mark.parametrize("sop,inv,want", [
    ("A | B", "!A&!B", "A | B"),
    ("!A | !B", "A&!B", "!A | !B"),                                   # 3 shorter only: the on-set's
    ("!A | !B", "A&B", "!(A&B)"),                                     # 4 shorter
    ("(!A&!B) | (!A&!C) | (!B&!C)", "(A&B) | (A&C) | (B&C)", "!((A&B) | (A&C) | (B&C))"),
    ("!A", "A", "!A"),
], ids=["sop_shorter", "inv_3_shorter", "inv_4_shorter", "inv_sum_shorter", "single"])
def test_function_takes_the_shorter_form(sop, inv, want):
    """The function written is the complement of the off-set's sum of products only where that
    is shorter by more than 3 characters; else the on-set's."""
    assert PL.shorter_form(sop, inv) == want


@pytest.mark.parametrize("on,off,want", [
    (["11"], ["00", "01", "10"], "A&B"),
    (["00", "01", "10"], ["11"], "!(A&B)"),
    (["00"], ["01", "10", "11"], "!A&!B"),
    (["000", "001", "011", "111"], ["010", "100", "101", "110"], "(B&C) | (!A&!B)"),
], ids=["and", "nand", "nor", "two_primes_of_three"])
def test_boolean_of_small_tables(on, off, want):
    names = ["A", "B", "C"][:len(on[0])]
    assert PL.boolean(names, [tuple(x) for x in on], [], [tuple(x) for x in off]) == want



# ---- the committed libraries hold the same selections among their own entries ------------------
COMMITTED = sorted(liberty.LIB_DIR.glob("evtrit__*.lib"))


def _num(body, name):
    m = re.search(rf"(?m)^\s*{name} : (-?[\d.]+);", body)
    return float(m.group(1)) if m else None


def _tables(g, name):
    m = re.search(rf"(?ms){name} \(\w+\) {{\s*values \((.*?)\);", g)
    return [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', m.group(1))] if m else None


@pytest.mark.parametrize("lib", COMMITTED, ids=[p.name for p in COMMITTED])
def test_committed_leakage_and_capacitance_are_means(lib):
    """cell_leakage_power = the mean of the leakage_power groups (binary cells: one state each)
    or of the states in the comment (cells with a ternary pin), and each leakage_power group the
    mean of its states; every input's capacitance = (rise + fall) / 2."""
    n_cells = 0
    for name, body in liberty.split_library(lib.read_text())[1].items():
        n_cells += 1
        c = cells.get(name)
        cl = _num(body, "cell_leakage_power")
        assert cl is not None, name
        groups = {w: float(v) for w, v in re.findall(r'when : "([^"]+)";\s*value : (-?[\d.]+);', body)}
        m = re.search(r"/\* leakage per input state \(nW\): (.*?) \*/", body)
        if m:
            states = []
            for part in m.group(1).split("; "):
                st, v = part.rsplit(" ", 1)
                states.append((dict(x.split("=") for x in st.split(",")), float(v)))
            assert cl == pytest.approx(statistics.mean(v for _, v in states), abs=1.5e-6), name
            for w, v in groups.items():
                sel = [x for st, x in states if all(
                    st[p.lstrip("!")] == ("0" if p.startswith("!") else "1") for p in w.split("&"))]
                assert len(sel) > 1 and v == pytest.approx(statistics.mean(sel), abs=1.5e-6), (name, w)
        elif groups:
            assert cl == pytest.approx(statistics.mean(groups.values()), abs=1.5e-6), name
        for pin, pb in re.findall(r"(?ms)^    pin \((\w+)\) {(.*?)^    }$", body):
            cap = _num(pb, "capacitance")
            if cap is None:
                assert "direction : input;" not in pb, (name, pin)
                continue
            r, f = _num(pb, "rise_capacitance"), _num(pb, "fall_capacitance")
            assert cap == pytest.approx((r + f) / 2, abs=1.5e-6), (name, pin)
    assert n_cells >= 29


@pytest.mark.parametrize("lib", COMMITTED, ids=[p.name for p in COMMITTED])
def test_committed_max_capacitance_from_worst_transition(lib):
    """Every output's max_capacitance = the crossing of 1.5 ns by the worst transition over its
    timing groups and both directions at the largest slew (from the 4-decimal tables)."""
    n = 0
    for name, body in liberty.split_library(lib.read_text())[1].items():
        for pin, pb in re.findall(r"(?ms)^    pin \((\w+)\) {(.*?)^    }$", body):
            mc = _num(pb, "max_capacitance")
            if mc is None:
                continue
            drive = int(re.search(r"delay_x(\d+)", pb).group(1))
            loads = [round(x * drive, 6) for x in LOADS_X1_PF]
            timing = []
            for g in re.findall(r"(?ms)^      timing \(\) {(.*?)^      }$", pb):
                timing.append({k: tab for k in ("rise_transition", "fall_transition") if (tab := _tables(g, k))})
            worst = [max(t[k][-1][j] for t in timing for k in t) for j in range(len(loads))]
            assert mc == pytest.approx(max_cap_here(loads, worst), rel=1e-3, abs=2e-6), (name, pin)
            n += 1
    assert n >= 19
