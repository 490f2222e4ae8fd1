"""Simulation of the flip-flop (dff_x1: D, CLK -> Q on the rising CLK edge) for the checker.

Two ngspice sessions per corner (and the step sequence of ``steps``):
* ``main`` (independent of any Liberty): one transient run per point, ramps and load set by
  ``alter``: a copy for CLK -> Q at every (CLK slew, load) index point of the tables and one
  interior point off the grid, capturing 0, then 1 (Q rises), then 0 (Q falls), D changing half a
  clock-high time before each edge; and per stored value q a copy with D = q whose CLK edges
  then leave Q unchanged (CLK pin energy and capacitance) and whose D then toggles with CLK low
  (D pin energy and capacitance), at every slew index point and one between.
* ``constraints``: setup and hold are checked without a search. For every point of the
  setup_rising / hold_rising tables and one interior point (``probes``, taken from the Liberty
  under test) a test with D changing s + tol before (setup) or after (hold) the edge must
  capture as the definition says, and one with s - tol must not (all tests one after the other
  on one copy). A pass: Q crosses 50 % once after the edge, ends within 10 % of its new level,
  with a CLK -> Q delay at most 10 % above the delay with D half a clock-high time away. The
  same session brings a second copy to the 8 (D, CLK, Q) states one after the other and reads
  its supply and input currents after 1 ms at rest in each (an op cannot choose the
  state of a latch).
"""
from __future__ import annotations

from pathlib import Path

from . import decks as D

T1 = 0.5                      # ns, first CLK ramp start
PUSH_OUT = 1.10               # a capture: CLK -> Q at most 10 % above its reference delay,
Q_WINDOW = 0.1                # and Q (or a leakage state's Q) within 0.1 VDD of its level


def captured(delay: float | None, ref: float | None, q_end: float | None, q_level: float, vdd: float,
             second_cross_ns: float | None, end_ns: float) -> bool:
    """A setup/hold test passes: Q crossed 50 % (``delay``, s) no more than PUSH_OUT x the
    reference, did not cross again before the test's end, and ends within Q_WINDOW of VDD of its
    new level."""
    return (delay is not None and ref is not None and (second_cross_ns is None or second_cross_ns > end_ns)
            and q_end is not None and near(q_end, q_level, vdd) and delay <= PUSH_OUT * ref)


def near(v: float, level: float, vdd: float) -> bool:
    return abs(v - level) <= Q_WINDOW * vdd


def clock_high(corner: D.Corner) -> float:
    return 5.0 if corner.process in ("tt", "ff") else 8.0


def _ramp(t: float, v0: float, v1: float, slew: float) -> list[tuple[float, float]]:
    return [(t, v0), (t + slew / (D.SLEW_HI - D.SLEW_LO), v1)]


def _pts(v_init: float, edges: list[tuple[float, float, float]]) -> list[tuple[float, float]]:
    """PWL points from an initial value and (ramp start ns, new value, slew ns) edges."""
    pts, v = [(0.0, v_init)], v_init
    for t, nv, s in edges:
        if nv != v:
            pts += _ramp(t, v, nv, s)
            v = nv
    return pts


def _src(v_init: float, edges: list[tuple[float, float, float]]) -> str:
    return D.pwl(_pts(v_init, edges))


def _copy(L, x, n, corner, clk, dsrc, load):
    L += [f"VDD{n} vdd{n} 0 {corner.vdd:g}", f"VMID{n} vmid{n} 0 {corner.vmid:g}",
          f"VC{n} c{n} 0 {clk}", f"VD{n} d{n} 0 {dsrc}", f"CL{n} q{n} 0 {load:g}p",
          D.instance(n, x, {"VDD": f"vdd{n}", "VMID": f"vmid{n}", "VSS": "0", "CLK": f"c{n}",
                            "D": f"d{n}", "Q": f"q{n}"})]
    return _lets(n, corner)


def _lets(n, corner):
    return [f"let p_{n} = -({corner.vdd:g}*i(vdd{n}) + {corner.vmid:g}*i(vmid{n}))",
            f"let ec_{n} = integ(p_{n})"]


def _energy_meas(node, n, tag, t0, t1):
    """Energy and input charges of copy ``node`` over [t0, t1] ns (names ``*_<n>_<tag>``)."""
    return [f"meas tran ea_{n}_{tag} find ec_{node} at={t0:.10g}n",
            f"meas tran eb_{n}_{tag} find ec_{node} at={t1:.10g}n",
            f"meas tran ps_{n}_{tag} find p_{node} at={t0 - 0.01:.10g}n",
            f"meas tran qc_{n}_{tag} integ i(vc{node}) from={t0:.10g}n to={t1:.10g}n",
            f"meas tran qd_{n}_{tag} integ i(vd{node}) from={t0:.10g}n to={t1:.10g}n"]


def main_points() -> list[tuple[str, float, float]]:
    """CLK -> Q: every (CLK slew, Q load) index point of the tables and one interior point."""
    return D.grid_points(D.SLEWS, D.loads("dff_x1"))


def pin_slews() -> list[tuple[str, float]]:
    """The CLK and D pins' own energy: every slew index point and one interior point."""
    return D.grid_points(D.SLEWS)


def cap_slews() -> tuple[str, str]:
    return ("s0", f"s{len(D.SLEWS) - 1}")


def _clk_q_edges(W: float, vdd: float, sc: float):
    return [(T1 + 2 * W * i + dt, v, sc) for i in range(3) for dt, v in ((0, vdd), (W, 0))]


def _pin_edges(W: float, vdd: float, q: int, s: float):
    vq = q * vdd
    return (_pts(0, [(T1, vdd, s), (T1 + W, 0, s), (T1 + 2 * W, vdd, s), (T1 + 3 * W, 0, s)]),
            _pts(vq, [(T1 + 3.5 * W, vdd - vq, s), (T1 + 4.25 * W, vq, s)]))


PIN_WINDOWS = ("cf", 1.0, 1.9), ("cr", 2.0, 2.9), ("d1", 3.5, 4.2), ("d2", 4.25, 4.95)   # (tag, from, to) x W after T1


def main_deck(x, corner: D.Corner, part: str):
    """``clkq``: copy ``a``, CLK -> Q at every point; ``pins``: copies ``b0`` / ``b1`` (stored
    0 / 1), the pins' own energy at every slew. One transient run per point, the ramps and load
    set by ``alter`` before each (a run of every point at once would make each copy pay for the
    time steps of all; a copy idle in a run still costs its share of every time step, hence two
    decks)."""
    W, vdd = clock_high(corner), corner.vdd
    L = D.header(corner, f"dff {part}") + [f".include {x.spice}"]
    ctl = [".control"]
    if part == "clkq":
        pts = main_points()
        dsrc = _src(0, [(T1 + 1.5 * W, vdd, 0.05), (T1 + 3.5 * W, 0, 0.05)])
        lets = _copy(L, x, "a", corner, _src(0, _clk_q_edges(W, vdd, pts[0][1])), dsrc, pts[0][2])
        for r, (tag, sc, load) in enumerate(pts):
            ctl += [D.alter_pwl("vca", _pts(0, _clk_q_edges(W, vdd, sc))), f"alter cla = {load * 1e-12:.10g}",
                    f"tran {D.TSTEP} {T1 + 6 * W:.10g}n"] + lets + _clk_q_meas(f"a{r}", W, vdd) + ["destroy all"]
    else:
        pins = pin_slews()
        lets = []
        for q in (0, 1):
            clk, d = _pin_edges(W, vdd, q, pins[0][1])
            lets += _copy(L, x, f"b{q}", corner, D.pwl(clk), D.pwl(d), D.loads("dff_x1")[0])
        for r, (tag, s) in enumerate(pins):
            alters, M = [], list(lets)
            for q in (0, 1):
                node, n = f"b{q}", f"b{r}{q}"
                clk, d = _pin_edges(W, vdd, q, s)
                alters += [D.alter_pwl(f"vc{node}", clk), D.alter_pwl(f"vd{node}", d)]
                for tag2, f0, f1 in PIN_WINDOWS:
                    M += _energy_meas(node, n, tag2, T1 + f0 * W, T1 + f1 * W)
                M += [f"meas tran qmin_{n} min v(q{node}) from={T1 + W:.10g}n to={T1 + 5 * W:.10g}n",
                      f"meas tran qmax_{n} max v(q{node}) from={T1 + W:.10g}n to={T1 + 5 * W:.10g}n"]
            ctl += alters + [f"tran {D.TSTEP} {T1 + 6 * W:.10g}n"] + M + ["destroy all"]
    return L + ctl + ["echo evtrit_done", ".endc"]


def _clk_q_meas(n: str, W: float, vdd: float) -> list[str]:
    """CLK -> Q of copy ``a`` in one run (names ``*_<n>_<edge>``): Q rises at the second rising
    CLK edge and falls at the third."""
    M = []
    for e, (te, v0, v1) in enumerate(((T1 + 2 * W, 0, vdd), (T1 + 4 * W, vdd, 0))):
        k2 = f"{n}_{e}"
        tw = te + 0.9 * W
        M += [f"meas tran d_{k2} trig v(ca) val={D.DELAY_AT * vdd:g} rise=1 td={te:.10g}n "
              f"targ v(qa) val={v0 + D.DELAY_AT * (v1 - v0):g} cross=1 td={te:.10g}n",
              f"meas tran t_{k2} trig v(qa) val={v0 + D.SLEW_LO * (v1 - v0):g} cross=1 td={te:.10g}n "
              f"targ v(qa) val={v0 + D.SLEW_HI * (v1 - v0):g} cross=1 td={te:.10g}n",
              f"meas tran vs_{k2} find v(qa) at={te:.10g}n", f"meas tran ve_{k2} find v(qa) at={tw:.10g}n",
              f"let w_{k2} = (v(qa) - ve_{k2}) * (time lt {tw:.10g}n) * (time gt {te:.10g}n)",
              f"meas tran ts_{k2} when w_{k2}={0.01 * (v0 - v1):g} cross=last",
              f"meas tran ee_{k2} find ec_a at={tw:.10g}n",
              f"meas tran es_{k2} find ec_a at={te:.10g}n", f"meas tran ps_{k2} find p_a at={te - 0.01:.10g}n"]
    # Q must not move on a falling CLK edge (rising_edge) : Q after each falling edge
    M += [f"meas tran qf_{n}_{i} find v(qa) at={T1 + (2 * i + 1) * W + 0.9 * W:.10g}n" for i in range(3)]
    M += [f"meas tran qr_{n}_{i} find v(qa) at={T1 + 2 * i * W + 0.9 * W:.10g}n" for i in range(3)]
    return M


def analyse_main(corner: D.Corner, vals: dict) -> dict:
    v = D.Values(vals)
    W, vdd = clock_high(corner), corner.vdd
    rec = {"arcs": {}, "caps": {}, "pin_power": {}, "errors": []}
    pin_e = {"CLK": {}, "D": {}}
    for k, (tag, s) in enumerate(pin_slews()):
        for q in (0, 1):
            n = f"b{k}{q}"
            if v.get(f"qmax_{n}") is None or not near(v[f"qmax_{n}"], v[f"qmin_{n}"], vdd):
                rec["errors"].append(f"CLK/D pin copy q={q} slew {s}: Q moved")
            for tag2, f0, f1 in PIN_WINDOWS:
                t0, t1 = T1 + f0 * W, T1 + f1 * W
                e = v[f"eb_{n}_{tag2}"] - v[f"ea_{n}_{tag2}"] - v[f"ps_{n}_{tag2}"] * (t1 - t0) * 1e-9
                pin = "CLK" if tag2.startswith("c") else "D"
                if pin == "CLK":
                    d = "rise" if tag2 == "cr" else "fall"
                    sw = vdd if d == "rise" else -vdd
                    qch = -v[f"qc_{n}_{tag2}"]
                else:
                    d = ("rise" if q == 0 else "fall") if tag2 == "d1" else ("fall" if q == 0 else "rise")
                    sw = vdd if d == "rise" else -vdd
                    qch = -v[f"qd_{n}_{tag2}"]
                pin_e[pin].setdefault((tag, s), {}).setdefault(d, []).append(e * 1e12)
                if tag in cap_slews():
                    rec["caps"].setdefault(pin, {"rise": [], "fall": []})[d].append(qch / sw * 1e12)
    for pin, byslew in pin_e.items():
        rec["pin_power"][pin] = [{"tag": t, "slew": s, "rise_power": sum(d["rise"]) / len(d["rise"]),
                                  "fall_power": sum(d["fall"]) / len(d["fall"])} for (t, s), d in byslew.items()]
    clk_rise = {s: sum(d["rise"]) / len(d["rise"]) for (t, s), d in pin_e["CLK"].items()}
    arc = rec["arcs"]["Q|CLK"] = {"type": None, "sense": None, "points": {}}
    moved_on_fall = moved_on_rise = False
    ups = set()
    for k, (tag, sc, load) in enumerate(main_points()):
        n = f"a{k}"
        qr = [v.get(f"qr_{n}_{i}") for i in range(3)]
        qf = [v.get(f"qf_{n}_{i}") for i in range(3)]
        if None in qr + qf:
            rec["errors"].append(f"CLK->Q {tag}: no Q levels")
            continue
        moved_on_fall |= any(abs(qf[i] - qr[i]) > 0.5 * vdd for i in range(3))
        moved_on_rise |= any(abs(qr[i] - qf[i - 1]) > 0.5 * vdd for i in (1, 2))
        ups |= {qr[i] > qf[i - 1] for i in (1, 2) if abs(qr[i] - qf[i - 1]) > 0.5 * vdd}
        pt = arc["points"][tag] = {"slew": sc, "load": load, "edges": []}
        for e, (te, v0, v1) in enumerate(((T1 + 2 * W, 0, vdd), (T1 + 4 * W, vdd, 0))):
            k2 = f"{n}_{e}"
            got = {m: v.get(f"{m}_{k2}") for m in ("d", "t", "ts", "ee", "es", "ps", "vs", "ve")}
            if None in got.values() or abs(got["ve"] - v1) > 0.05 * vdd:
                rec["errors"].append(f"CLK->Q {tag} edge {e}: no measurement or not settled")
                continue
            e_static = got["ps"] * 0.9 * W * 1e-9      # the window: ramp start + 0.9 W (all settled)
            # the load's charge C * (V_end - V_start) at V_final, the output's own levels (as
            # for the combinational cells)
            energy = (got["ee"] - got["es"] - e_static - load * 1e-12 * (got["ve"] - got["vs"]) * v1) * 1e12
            pt["edges"].append({"in": "0->1", "out": "0->1" if v1 > v0 else "1->0", "side": "",
                                "dir": "rise" if v1 > v0 else "fall", "delay": got["d"] * 1e9,
                                "transition": got["t"] * 1e9, "energy_total": energy, "pass": False,
                                "clk_pin_energy": clk_rise_at(clk_rise, sc)})
    arc["type"] = ("rising_edge" if moved_on_rise and not moved_on_fall else
                   "falling_edge" if moved_on_fall and not moved_on_rise else "unclocked")
    arc["sense"] = "non_unate" if ups == {True, False} else "positive_unate" if ups == {True} else "negative_unate"
    rec["maxtran"] = {"Q": max_curve(arc["points"])}
    return rec


def max_curve(points: dict) -> list[tuple[float, float]]:
    """max_capacitance: per load, the worst (largest) Q transition at the largest CLK slew."""
    curve = {}
    for tag, pt in points.items():
        if D.top_slew(tag):
            curve[pt["load"]] = max([0.0] + [e["transition"] for e in pt["edges"]])
    return sorted(curve.items())


def clk_rise_at(table: dict, slew: float) -> float:
    """The CLK pin's rising-edge energy at a slew (linear between the measured slews)."""
    xs = sorted(table)
    if slew in table:
        return table[slew]
    i = max(j for j in range(len(xs) - 1) if xs[j] <= slew) if slew > xs[0] else 0
    f = (slew - xs[i]) / (xs[i + 1] - xs[i])
    return table[xs[i]] + f * (table[xs[i + 1]] - table[xs[i]])


def constraint_points() -> list[tuple[str, float, float]]:
    """(tag, D slew, CLK slew): every point of the 3x3 setup/hold grid and one interior point."""
    return D.grid_points(D.CONSTRAINT_SLEWS, D.CONSTRAINT_SLEWS)


def probes(lib_cell, tol=None) -> list[dict]:
    """The setup/hold tests for a Liberty cell: each checked table point at s + tol (must pass)
    and s - tol (must fail); ``tol(s, tag)`` defaults to the stated tolerance (compare.TOLERANCES)."""
    if tol is None:
        from .compare import constraint_tol as tol
    out = []
    pin = lib_cell.pins.get("D")
    for arc in (pin.timing if pin else []):
        kind = {"setup_rising": "setup", "hold_rising": "hold"}.get(arc.timing_type)
        if not kind:
            continue
        for tname, tab in sorted(arc.tables.items()):
            d = "rise" if tname.startswith("rise") else "fall"
            for tag, sd, sc in constraint_points():
                s = tab.at(sd, sc)
                for expect, probe in (("pass", s + tol(s, tag)), ("fail", s - tol(s, tag))):
                    out.append({"kind": kind, "dir": d, "tag": tag, "sd": sd, "sc": sc, "s": s,
                                "probe": probe, "expect": expect})
    return out


LEAK_STATES = [(d, c, q) for c in (0, 1) for d in (0, 1) for q in (0, 1)]
LEAK_REST = 1.0e6           # ns at rest before the currents are read (1 ms)


def constraint_deck(x, corner: D.Corner, tests: list[dict]):
    """One copy runs every setup/hold test one after the other (two clock cycles each: one to
    store the initial Q, one tested), after a reference per CLK slew and Q direction with D half
    a clock-high time from the edge; a second copy visits the 8 leakage states, 1 ms each.
    Copies whose events fall at different times cost each other's time steps: one chain is
    far cheaper than a copy per test."""
    W, vdd = clock_high(corner), corner.vdd
    L = D.header(corner, "dff constraints and leakage") + [f".include {x.spice}"]
    scs = sorted({t["sc"] for t in tests})
    chain = [{"kind": "ref", "dir": d, "sd": 0.05, "sc": sc, "probe": W / 2} for sc in scs for d in ("rise", "fall")]
    chain += tests
    clk, dev, M, q = [], [], [], 0
    for i, t in enumerate(chain):
        tA = T1 + 4 * W * i
        tB = tA + 2 * W
        up = t["dir"] == "rise"
        kind = "setup" if t["kind"] in ("setup", "ref") else "hold"
        q_init = (0 if up else 1) if kind == "setup" else (1 if up else 0)
        q_new = (1 if up else 0) if kind == "setup" else (0 if up else 1)
        dev.append((tA - W / 2, q_init * vdd, 0.05))
        if kind == "hold":
            dev.append((tB - W / 2, (1 - q_init) * vdd, 0.05))     # old D: the value Q must take
        sc, sd = t["sc"], t["sd"]
        ramp = D.SLEW_HI - D.SLEW_LO
        tm = tB + sc / ramp * D.DELAY_AT
        td = (tm - t["probe"] if kind == "setup" else tm + t["probe"]) - sd / ramp * D.DELAY_AT
        dev.append((td, (q_new if kind == "setup" else 1 - q_new) * vdd, sd))
        clk += [(tA, vdd, sc), (tA + W, 0, sc), (tB, vdd, sc), (tB + W, 0, sc)]
        q0, q1 = (1 - q_new) * vdd, q_new * vdd          # Q's transition in this test
        q50 = q0 + D.DELAY_AT * (q1 - q0)
        M += [f"meas tran d_k{i} trig v(ck) val={D.DELAY_AT * vdd:g} rise={2 * i + 2} "
              f"targ v(qk) val={q50:g} cross=1 td={tB:.10g}n",
              f"meas tran c2_k{i} when v(qk)={q50:g} cross=2 td={tB:.10g}n",
              f"meas tran ve_k{i} find v(qk) at={tB + 0.9 * W:.10g}n"]
        t["_q_new"], t["_end"] = q_new, tB + 0.9 * W
    dev.sort()
    _copy(L, x, "k", corner, _src(0, clk), _src(0, [e for e in dev if True]), D.SEQ_LOAD)
    # leakage chain: state k from t0 + k*REST; a clock pulse stores q, then CLK and D are set
    t0 = T1 + 4 * W * len(chain) + W
    lclk, ld = [], []
    for k, (d, c, q) in enumerate(LEAK_STATES):
        ts = t0 + k * LEAK_REST
        ld.append((ts, q * vdd, 0.05))
        lclk += [(ts + W, vdd, 0.05), (ts + 2 * W, 0, 0.05)] + ([(ts + 3 * W, vdd, 0.05)] if c else [])
        ld.append((ts + 4 * W, d * vdd, 0.05))
        if c:
            lclk.append((ts + LEAK_REST - W, 0, 0.05))      # back low before the next state
    _copy(L, x, "l", corner, _src(0, lclk), _src(0, ld), D.loads("dff_x1")[0])
    M += ["let lk = -({0:g}*i(vddl) + {1:g}*i(vmidl) + v(dl)*i(vdl) + v(cl)*i(vcl))".format(vdd, corner.vmid)]
    for k, (d, c, q) in enumerate(LEAK_STATES):
        ts = t0 + k * LEAK_REST
        M += [f"meas tran lka_{k} find lk at={ts + LEAK_REST / 2:.10g}n",
              f"meas tran lkb_{k} find lk at={ts + LEAK_REST - 2 * W:.10g}n",
              f"meas tran lq_{k} find v(ql) at={ts + LEAK_REST - 2 * W:.10g}n"]
    tstop = t0 + len(LEAK_STATES) * LEAK_REST
    ctl = [".control", f"tran 10p {tstop:.10g}n 0 10u"] + M + ["echo evtrit_done", ".endc"]
    return L + ctl, chain


def analyse_constraints(corner: D.Corner, chain: list[dict], vals: dict) -> dict:
    v = D.Values(vals)
    vdd = corner.vdd
    rec = {"constraints": [], "leakage": {}, "errors": []}
    ref = {}
    for i, t in enumerate(chain):
        if t["kind"] == "ref":
            ref[(t["sc"], t["dir"])] = v.get(f"d_k{i}")
    for i, t in enumerate(chain):
        if t["kind"] == "ref":
            continue
        d, c2, ve = v.get(f"d_k{i}"), v.get(f"c2_k{i}"), v.get(f"ve_k{i}")
        d_ref = ref.get((t["sc"], "rise" if t["_q_new"] else "fall"))
        ok = captured(d, d_ref, ve, t["_q_new"] * vdd, vdd, None if c2 is None else c2 * 1e9, t["_end"])
        rec["constraints"].append({k: v for k, v in t.items() if not k.startswith("_")}
                                  | {"passed": bool(ok), "delay": d, "ref": d_ref})
    for k, (d, c, q) in enumerate(LEAK_STATES):
        a, b, lq = v.get(f"lka_{k}"), v.get(f"lkb_{k}"), v.get(f"lq_{k}")
        key = f"CLK={c},D={d},Q={q}"
        if b is None or lq is None or not near(lq, q * vdd, vdd):
            rec["errors"].append(f"leakage state {key} not reached")
            continue
        if abs(a - b) > 0.01 * abs(b) + 1e-15:
            rec["errors"].append(f"leakage state {key} not settled at 1 ms ({a:.3e} W at 0.5 ms, {b:.3e} W)")
        rec["leakage"][key] = max(b, 0.0) * 1e9
    return rec


def measure_main(x, corner: D.Corner, workdir) -> dict:
    vals = {k: v for part in ("clkq", "pins") for k, v in D.run(main_deck(x, corner, part), Path(workdir),
                                                                   f"dff_{part}").items()}
    return analyse_main(corner, vals)


def measure_constraints(x, corner: D.Corner, workdir, tests: list[dict]) -> dict:
    lines, chain = constraint_deck(x, corner, [dict(t) for t in tests])
    return analyse_constraints(corner, chain, D.run(lines, Path(workdir), "dff_constraints"))
