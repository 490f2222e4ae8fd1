"""Transient copies and measurements of a combinational cell for the checker (the states, the
DC operating points and the sensitizing groups are static.py's).

* ``part``: per sensitizing group a transient copy whose input goes a -> b at TE[0] and back at
  TE[1], one transient run per point (slew, load), set by ``alter`` before the run. Every
  output-level pair is measured by ``meas`` (delay 50 %-50 %, transition 20-80 %, settling to
  1 % of the swing), the supply energy over the edge window and every input's charge over it;
  ``analyse`` keeps the pairs the operating points select.

The points (``decks.grid_points``): every index point of the tables (slew x load), so that a
wrong entry anywhere in a table meets a measurement of its own, and one interior point off the
grid (geometric middle of the 3rd and 4th index of both axes, against the table's bilinear
interpolation). The largest slew at every load gives max_capacitance; the smallest load at the
smallest and largest slew the pin capacitance; the smallest and largest load at the largest
slew the pass-gate test (the charge from the input sources grows with the load by about C*dV
when the load is charged through the cell from an input's driver).

Internal energy (the characterizer's stated definition, measured here by its own means): the
energy of the copy's sources - VDD, VMID and the inputs held constant (side inputs), not the
switching input - over the edge window (from the input ramp's start to the end of the half
period: the output has settled to 1 % well before, and so has the input ramp, which can outlast
the output), minus their static power in the state before the edge up to the input's 50 % point
and in the state after from there, minus C * (V_end - V_start) * V_final unless the edge is a
pass-gate edge (the switching input delivers more than PASS_SHARE of the extra load charge).
"""
from __future__ import annotations

from . import decks as D
from .decks import Part
from .static import ORDER, inverse, ins_outs, levels, mate, sensitizing, state_key, volts

T0 = 0.2          # ns, start of the first input ramp
PASS_SHARE = 0.5  # a pass-gate edge: the switching input delivers most of the extra load charge
SETTLE = 0.05     # settled: the output's end level within 5 % of its swing of the final level,
SETTLE_BY = 0.9   # and its settle point within 90 % of the window after the input edge


def is_passgate(share: float) -> bool:
    """An edge whose switching input delivers more than PASS_SHARE of the extra load charge."""
    return share > PASS_SHARE


def settled(v_end: float, v_from: float, v_to: float, t_settle: float, t_edge: float, window_ns: float) -> bool:
    """The output ends within SETTLE of its swing of ``v_to`` and settles (its 1 % point, s) by
    SETTLE_BY of the window (ns) after the edge (s)."""
    return abs(v_end - v_to) <= SETTLE * abs(v_to - v_from) and t_settle <= t_edge + SETTLE_BY * window_ns * 1e-9


def half_period(corner: D.Corner) -> float:
    """ns from one input edge to the next: long enough to settle to 1 % at the largest load."""
    return 10.0 if corner.process in ("tt", "ff") else 16.0


def points(cell: str) -> list[tuple[str, float, float]]:
    """Every index point of the cell's tables and the interior point off the grid."""
    return D.grid_points(D.SLEWS, D.loads(cell))


def cap_tags() -> tuple[str, str]:
    """The points of the input-capacitance measurement: smallest load, smallest and largest slew."""
    return ("s0l0", f"s{len(D.SLEWS) - 1}l0")


def passgate_points(pts: list[tuple[str, float, float]]) -> tuple[int, int]:
    """The points of the pass-gate test (indices into ``pts``): the smallest and the largest
    load at the largest slew."""
    top = [pj for pj, p in enumerate(pts) if D.top_slew(p[0])]
    return min(top, key=lambda pj: pts[pj][2]), max(top, key=lambda pj: pts[pj][2])


def out_pairs(c, o: str) -> list[tuple[str, str]]:
    return [(x, y) for x in levels(c, o) for y in levels(c, o) if x != y]


def _ramp(c, g, p: str, slew: float, corner: D.Corner, te: tuple[float, float]) -> list[tuple[float, float]]:
    """The switching input (or its complement) of group g: a -> b at te[0], back at te[1]."""
    a = g.a if p == g.pin else inverse(g.a)
    b = g.b if p == g.pin else inverse(g.b)
    va, vb = volts(c, p, a, corner), volts(c, p, b, corner)
    tr = slew / (D.SLEW_HI - D.SLEW_LO)
    return [(0, va), (te[0], va), (te[0] + tr, vb), (te[1], vb), (te[1] + tr, va)]


def part(c, x, corner: D.Corner, pre: str, dc: dict, H: float | None = None, only=None) -> Part:
    """The transient runs of a combinational cell: one copy per sensitizing group (``dc``: the
    records of ``analyse_static``), one ``tran`` per point (``only``: those points), the ramps
    and loads of the copies set by ``alter`` before each run. Separate runs cost each point its
    own time steps only; copies of every point in one run would share (and pay for) the time
    steps of all. Every name starts with ``pre``."""
    ins, outs = ins_outs(c)
    grs = sensitizing(c, dc) if ins else []
    pts = points(c.name)
    H = H or half_period(corner)
    L, runs = [], []
    te = (T0, T0 + H)
    for gi, g in enumerate(grs):
        n = f"{pre}g{gi}"
        m = mate(c, g.pin)
        L += [f"VDD{n} vdd{n} 0 {corner.vdd:g}", f"VMID{n} vmid{n} 0 {corner.vmid:g}"]
        conn = {"VDD": f"vdd{n}", "VMID": f"vmid{n}", "VSS": "0"}
        for p in ins:
            conn[p] = f"i{n}{p}"
            if p in (g.pin, m):
                L.append(f"VI{n}{p} i{n}{p} 0 {D.pwl(_ramp(c, g, p, pts[0][1], corner, te))}")
            else:
                L.append(f"VI{n}{p} i{n}{p} 0 {volts(c, p, g.side[p], corner):g}")
        for o in outs:
            conn[o] = f"o{n}{o}"
            L.append(f"CL{n}{o} o{n}{o} 0 {pts[0][2]:g}p")
        L.append(D.instance(n, x, conn))
    for pj, (tag, slew, load) in enumerate(pts):
        if only and tag not in only:
            continue
        alters, meas = [], []
        for gi, g in enumerate(grs):
            if (g.cap_only and tag not in cap_tags()) or (only and g.cap_only):
                continue
            n, k0 = f"{pre}g{gi}", f"{pre}g{gi}p{pj}"
            m = mate(c, g.pin)
            alters += [D.alter_pwl(f"vi{n}{p}", _ramp(c, g, p, slew, corner, te))
                       for p in ((g.pin, m) if m else (g.pin,))]
            alters += [f"alter cl{n}{o} = {load * 1e-12:.10g}" for o in outs]
            meas += _meas(c, g, n, k0, corner, te, H, ins, outs)
        if alters:
            runs.append((alters, meas))
    info = {"groups": grs, "points": pts, "H": H, "te": te, "pre": pre, "only": only}
    return Part(L, [], [], runs, (T0 + 2 * H) if grs else 0.0, info)


def _meas(c, g, n: str, k0: str, corner: D.Corner, te, H: float, ins, outs) -> list[str]:
    """The measurements of group g's copy (nodes named ``n``) in one run (names start ``k0``)."""
    va, vb = volts(c, g.pin, g.a, corner), volts(c, g.pin, g.b, corner)
    meas = [f"let p_{k0} = -({corner.vdd:g}*i(vdd{n}) + {corner.vmid:g}*i(vmid{n}))",
            f"let ec_{k0} = integ(p_{k0})"]
    for e in (0, 1):
        t0, tw = te[e], te[e] + H * 0.98
        vin50 = va + D.DELAY_AT * (vb - va)
        for p in ins:
            meas.append(f"meas tran q_{k0}_{e}_{p} integ i(vi{n}{p}) from={t0:g}n to={tw:g}n")
        if g.cap_only:
            continue
        meas.append(f"meas tran es_{k0}_{e} find ec_{k0} at={t0:g}n")
        meas.append(f"meas tran ee_{k0}_{e} find ec_{k0} at={tw:g}n")
        for o in outs:
            meas.append(f"meas tran vs_{k0}_{e}_{o} find v(o{n}{o}) at={t0:g}n")
            meas.append(f"meas tran ve_{k0}_{e}_{o} find v(o{n}{o}) at={tw:g}n")
            meas.append(f"let w_{k0}_{e}_{o} = (v(o{n}{o}) - ve_{k0}_{e}_{o}) * (time lt {tw:g}n)")
            for xo, yo in out_pairs(c, o):
                v0, v1 = volts(c, o, xo, corner), volts(c, o, yo, corner)
                k = f"{k0}_{e}_{o}{xo}{yo}".lower()
                band = 0.01 * (v0 - v1)      # on the start side of the final level
                meas += [
                    f"meas tran d_{k} trig v(i{n}{g.pin}) val={vin50:g} cross=1 td={t0:g}n "
                    f"targ v(o{n}{o}) val={v0 + D.DELAY_AT * (v1 - v0):g} cross=1 td={t0:g}n",
                    f"meas tran t_{k} trig v(o{n}{o}) val={v0 + D.SLEW_LO * (v1 - v0):g} cross=1 td={t0:g}n "
                    f"targ v(o{n}{o}) val={v0 + D.SLEW_HI * (v1 - v0):g} cross=1 td={t0:g}n",
                    f"meas tran ts_{k} when w_{k0}_{e}_{o}={band:g} cross=last"]
    return meas


def analyse(c, corner: D.Corner, info: dict, vals: dict, dc: dict, passflags: dict | None = None) -> dict:
    """Records (plain data): ``dc`` (analyse_static) and, from the transient, per arc and
    point every measured transition, per pin the input capacitances."""
    ins, outs = ins_outs(c)
    vdd = corner.vdd
    vals = D.Values(vals)
    rec = {**dc, "arcs": {}, "caps": {}, "errors": [], "maxtran": {}, "unsettled": False, "H": info["H"],
           "passflags": {}, "unsettled_tags": []}
    pre, only = info["pre"], info["only"]
    H, te = info["H"], info["te"]
    pts = info["points"]
    for gi, g in enumerate(info["groups"]):
        sa, sb = g.state(c, g.a), g.state(c, g.b)
        ka, kb = state_key(sa), state_key(sb)
        swing = volts(c, g.pin, g.b, corner) - volts(c, g.pin, g.a, corner)
        sens = [] if g.cap_only else [o for o in outs if rec["levels"][ka][o] != rec["levels"][kb][o]
                                      and rec["levels"][ka][o] in ORDER and rec["levels"][kb][o] in ORDER]
        if not g.cap_only:
            for o in sens:
                up = ORDER[rec["levels"][kb][o]] > ORDER[rec["levels"][ka][o]]
                arc = rec["arcs"].setdefault(f"{o}|{g.pin}", {"senses": [], "points": {}})
                arc["senses"].append("positive" if up else "negative")
        # input capacitance: sensitizing groups, or a pin's capacitance-only group
        if (g.cap_only or sens) and not only:
            for pj, (tag, slew, load) in enumerate(pts):
                if tag not in cap_tags():
                    continue
                for e in (0, 1):
                    q = -vals.get(f"q_{pre}g{gi}p{pj}_{e}_{g.pin}", float("nan"))
                    sw = swing if e == 0 else -swing
                    rec["caps"].setdefault(g.pin, {"rise": [], "fall": []})["rise" if sw > 0 else "fall"].append(
                        q / sw * 1e12)
        for o in sens:
            ends = (rec["levels"][ka][o], rec["levels"][kb][o])
            for e in (0, 1):
                xo, yo = ends if e == 0 else ends[::-1]
                v0, v1 = volts(c, o, xo, corner), volts(c, o, yo, corner)
                # pass-gate edge: the switching input's charge grows with the load by about C*dV
                # (the load is charged through the cell from that input's driver)
                lo, hi = passgate_points(pts)
                pk = f"{gi}|{e}|{o}"
                if only:     # a re-run of unsettled points: the first run measured the loads
                    rec["passflags"][pk] = passflags[pk]
                else:
                    qsw = [-sum(vals.get(f"q_{pre}g{gi}p{pj}_{e}_{p}", float("nan")) for p in (g.pin, mate(c, g.pin)) if p)
                           for pj in (lo, hi)]
                    rec["passflags"][pk] = (qsw[1] - qsw[0]) / ((pts[hi][2] - pts[lo][2]) * 1e-12 * (v1 - v0))
                ratio = rec["passflags"][pk]
                passgate = is_passgate(ratio)
                s_before, s_after = (ka, kb) if e == 0 else (kb, ka)
                for pj, (tag, slew, load) in enumerate(pts):
                    if only and tag not in only:
                        continue
                    n = f"{pre}g{gi}p{pj}"
                    k = f"{n}_{e}_{o}{xo}{yo}".lower()
                    got = {m: vals.get(f"{m}_{k}") for m in ("d", "t", "ts")}
                    got["ee"] = vals.get(f"ee_{n}_{e}")
                    ve = vals.get(f"ve_{n}_{e}_{o}".lower())
                    vs = vals.get(f"vs_{n}_{e}_{o}".lower())
                    es = vals.get(f"es_{n}_{e}".lower())
                    t0 = te[e] * 1e-9
                    what = f"{o}|{g.pin} {g.pin}:{(g.a, g.b)[e]}->{(g.b, g.a)[e]} side {state_key(g.side)} {tag}"
                    if None in got.values() or ve is None or vs is None or es is None:
                        rec["unsettled"] = True
                        rec["unsettled_tags"].append(tag)
                        rec["errors"].append(f"{what}: no measurement ({[m for m, v in got.items() if v is None]})")
                        continue
                    if not settled(ve, v0, v1, got["ts"], t0, H):
                        rec["unsettled"] = True
                        rec["unsettled_tags"].append(tag)
                        rec["errors"].append(f"{what}: output not settled ({ve:.4f} V against {v1:.4f} V)")
                        continue
                    t50, tw = t0 + slew / (D.SLEW_HI - D.SLEW_LO) * D.DELAY_AT * 1e-9, (te[e] + 0.98 * H) * 1e-9
                    e_static = (rec["static_w"][s_before] * (t50 - t0) + rec["static_w"][s_after] * (tw - t50))
                    # the load's energy from the source of the final level over the window:
                    # its charge C * (V_end - V_start) at V_final (the output's own levels at the
                    # window's ends; the tail still to come is outside this and the supply's energy)
                    e_load = load * 1e-12 * (ve - vs) * v1
                    # the constant (side) inputs are sources of the copy too: their energy over
                    # the window less their static power (tclamp0's A charges the load)
                    side = [p for p in ins if p not in (g.pin, mate(c, g.pin))]
                    st = (s_before, s_after)
                    e_side = sum(volts(c, p, g.side[p], corner) * -vals.get(f"q_{n}_{e}_{p}", 0.0) for p in side)
                    e_side -= sum(rec["side_w"][st[0]].get(p, 0) * (t50 - t0) + rec["side_w"][st[1]].get(p, 0) * (tw - t50)
                                  for p in side)
                    energy = got["ee"] - es - e_static + e_side - (0.0 if passgate else e_load)
                    arc = rec["arcs"][f"{o}|{g.pin}"]
                    pt = arc["points"].setdefault(tag, {"slew": slew, "load": load, "edges": []})
                    pt["edges"].append({"in": f"{(g.a, g.b)[e]}->{(g.b, g.a)[e]}", "out": f"{xo}->{yo}",
                                        "side": state_key(g.side), "dir": "rise" if v1 > v0 else "fall",
                                        "delay": got["d"] * 1e9, "transition": got["t"] * 1e9,
                                        "energy": energy * 1e12, "pass": passgate,
                                        "pass_ratio": round(ratio, 3)})
    for key, arc in rec["arcs"].items():
        s = set(arc.pop("senses"))
        arc["sense"] = ("positive_unate" if s == {"positive"} else "negative_unate" if s == {"negative"}
                        else "non_unate")
        arc["type"] = "combinational"
    rec["unsettled_tags"] = sorted(set(rec["unsettled_tags"]))
    max_curves(rec, outs)
    return rec


def merge(rec: dict, again: dict) -> dict:
    """A record with the points of ``again`` (the same cell simulated again at some points with
    a longer half period) in place of its own."""
    tags = set(again["unsettled_only"])
    for key, arc in again["arcs"].items():
        for tag, pt in arc["points"].items():
            rec["arcs"][key]["points"][tag] = pt
    rec["errors"] = [e for e in rec["errors"] if not any(e.endswith(f" {t}") or f" {t}:" in e for t in tags)]
    rec["errors"] += again["errors"]
    rec["unsettled"] = again["unsettled"]
    rec["unsettled_tags"] = again["unsettled_tags"]
    rec["H_again"] = again["H"]
    max_curves(rec, [o for o in rec["maxtran"]] or sorted({k.split("|")[0] for k in rec["arcs"]}))
    return rec


def max_curves(rec: dict, outs) -> None:
    for o in outs:      # worst transition at the largest slew, per load (max_capacitance)
        curve = {}
        for key, arc in rec["arcs"].items():
            if key.split("|")[0] != o:
                continue
            for tag, pt in arc["points"].items():
                if D.top_slew(tag):
                    curve[pt["load"]] = max([curve.get(pt["load"], 0.0)] + [ed["transition"] for ed in pt["edges"]])
        if curve:
            rec["maxtran"][o] = sorted(curve.items())


