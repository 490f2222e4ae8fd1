"""Transient copies and measurements of a combinational cell for the checker (the states, the
DC operating points and the sensitizing groups are static.py's).

* ``part``: per group and point (slew, load) a transient copy whose input goes a -> b at TE[0]
  and back at TE[1]. Every output-level pair is measured by ``meas`` (delay 50 %-50 %,
  transition 20-80 %, settling to 1 % of the swing), the supply energy over the edge window and
  every input's charge over it; ``analyse`` keeps the pairs the operating points select.

The points: the table's corners (smallest slew and load; largest slew and load), one interior
point off the grid (geometric middle of the 3rd and 4th index of both axes), and the largest
slew at the smallest and middle loads (max_capacitance; pin capacitance at two slews; the
pass-gate test: the charge from the input sources grows with the load by about C*dV when the
load is charged through the cell from an input's driver).

Internal energy (the characterizer's stated definition, measured here by its own means): the
energy of the copy's sources - VDD, VMID and the inputs held constant (side inputs), not the
switching input - over the edge window (from the input ramp's start to the end of the half
period: the output has settled to 1 % well before, and so has the input ramp, which can outlast
the output), minus their static power in the state before the edge up to the input's 50 % point
and in the state after from there, minus C * (V_end - V_start) * V_final unless the edge is a
pass-gate edge (the switching input delivers more than PASS_SHARE of the extra load charge).
"""
from __future__ import annotations

import math

from . import decks as D
from .decks import Part
from .static import ORDER, inverse, ins_outs, levels, mate, sensitizing, state_key, volts

T0 = 0.2          # ns, start of the first input ramp
PASS_SHARE = 0.5  # a pass-gate edge: the switching input delivers most of the extra load charge
SETTLE = 0.05     # settled: the output's end level within 5 % of its swing of the final level,
SETTLE_BY = 0.9   # and its settle point within 90 % of the window after the input edge
TSTEP = "50p"     # maximum time step; with trtol=1 a 10 ps edge is within 1 % of a 5 ps step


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
    s, l = D.SLEWS, D.loads(cell)
    mid = ("mid", round(math.sqrt(s[2] * s[3]), 4), round(math.sqrt(l[2] * l[3]), 7))
    return [("lo", s[0], l[0]), mid] + [(f"s5l{j}", s[-1], l[j]) for j in (0, 2, 4)]


def out_pairs(c, o: str) -> list[tuple[str, str]]:
    return [(x, y) for x in levels(c, o) for y in levels(c, o) if x != y]


def part(c, x, corner: D.Corner, pre: str, dc: dict, H: float | None = None, only=None) -> Part:
    """The transient copies of a combinational cell: every sensitizing group (``dc``: the
    records of ``analyse_static``) at every point (``only``: those points); every name starts
    with ``pre``."""
    ins, outs = ins_outs(c)
    grs = sensitizing(c, dc) if ins else []
    pts = points(c.name)
    H = H or half_period(corner)
    L, meas = [], []
    te = (T0, T0 + H)
    for gi, g in enumerate(grs):
        m = mate(c, g.pin)
        for pj, (tag, slew, load) in enumerate(pts):
            if (g.cap_only and tag not in ("lo", "s5l0")) or (only and (g.cap_only or tag not in only)):
                continue
            n = f"{pre}g{gi}p{pj}"
            tr = slew / 0.6
            L += [f"VDD{n} vdd{n} 0 {corner.vdd:g}", f"VMID{n} vmid{n} 0 {corner.vmid:g}"]
            conn = {"VDD": f"vdd{n}", "VMID": f"vmid{n}", "VSS": "0"}
            for p in ins:
                conn[p] = f"i{n}{p}"
                if p in (g.pin, m):
                    va = volts(c, p, g.a if p == g.pin else inverse(g.a), corner)
                    vb = volts(c, p, g.b if p == g.pin else inverse(g.b), corner)
                    src = D.pwl([(0, va), (te[0], va), (te[0] + tr, vb), (te[1], vb), (te[1] + tr, va)])
                    L.append(f"VI{n}{p} i{n}{p} 0 {src}")
                else:
                    L.append(f"VI{n}{p} i{n}{p} 0 {volts(c, p, g.side[p], corner):g}")
            for o in outs:
                conn[o] = f"o{n}{o}"
                L.append(f"CL{n}{o} o{n}{o} 0 {load:g}p")
            L.append(D.instance(n, x, conn))
            va, vb = volts(c, g.pin, g.a, corner), volts(c, g.pin, g.b, corner)
            meas.append(f"let p_{n} = -({corner.vdd:g}*i(vdd{n}) + {corner.vmid:g}*i(vmid{n}))")
            meas.append(f"let ec_{n} = integ(p_{n})")
            for e in (0, 1):
                t0, tw = te[e], te[e] + H * 0.98
                vin50 = (va + vb) / 2
                for p in ins:
                    meas.append(f"meas tran q_{n}_{e}_{p} integ i(vi{n}{p}) from={t0:g}n to={tw:g}n")
                if g.cap_only:
                    continue
                meas.append(f"meas tran es_{n}_{e} find ec_{n} at={t0:g}n")
                meas.append(f"meas tran ee_{n}_{e} find ec_{n} at={tw:g}n")
                for o in outs:
                    meas.append(f"meas tran ve_{n}_{e}_{o} find v(o{n}{o}) at={tw:g}n")
                    meas.append(f"let w_{n}_{e}_{o} = (v(o{n}{o}) - ve_{n}_{e}_{o}) * (time lt {tw:g}n)")
                    for xo, yo in out_pairs(c, o):
                        v0, v1 = volts(c, o, xo, corner), volts(c, o, yo, corner)
                        k = f"{n}_{e}_{o}{xo}{yo}".lower()
                        band = 0.01 * (v0 - v1)      # on the start side of the final level
                        meas += [
                            f"meas tran d_{k} trig v(i{n}{g.pin}) val={vin50:g} cross=1 td={t0:g}n "
                            f"targ v(o{n}{o}) val={(v0 + v1) / 2:g} cross=1 td={t0:g}n",
                            f"meas tran t_{k} trig v(o{n}{o}) val={v0 + 0.2 * (v1 - v0):g} cross=1 td={t0:g}n "
                            f"targ v(o{n}{o}) val={v0 + 0.8 * (v1 - v0):g} cross=1 td={t0:g}n",
                            f"meas tran ts_{k} when w_{n}_{e}_{o}={band:g} cross=last"]
    info = {"groups": grs, "points": pts, "H": H, "te": te, "pre": pre, "only": only}
    return Part(L, [], [], meas, (T0 + 2 * H) if grs else 0.0, info)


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
                if tag not in ("lo", "s5l0"):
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
                jl = [pj for pj, p in enumerate(pts) if p[0].startswith("s5l")]
                pk = f"{gi}|{e}|{o}"
                if only:     # a re-run of unsettled points: the first run measured the loads
                    rec["passflags"][pk] = passflags[pk]
                else:
                    qsw = [-sum(vals.get(f"q_{pre}g{gi}p{pj}_{e}_{p}", float("nan")) for p in (g.pin, mate(c, g.pin)) if p)
                           for pj in (jl[0], jl[-1])]
                    rec["passflags"][pk] = (qsw[1] - qsw[0]) / ((pts[jl[-1]][2] - pts[jl[0]][2]) * 1e-12 * (v1 - v0))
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
                    es = vals.get(f"es_{n}_{e}".lower())
                    t0 = te[e] * 1e-9
                    what = f"{o}|{g.pin} {g.pin}:{(g.a, g.b)[e]}->{(g.b, g.a)[e]} side {state_key(g.side)} {tag}"
                    if None in got.values() or ve is None or es is None:
                        rec["unsettled"] = True
                        rec["unsettled_tags"].append(tag)
                        rec["errors"].append(f"{what}: no measurement ({[m for m, v in got.items() if v is None]})")
                        continue
                    if not settled(ve, v0, v1, got["ts"], t0, H):
                        rec["unsettled"] = True
                        rec["unsettled_tags"].append(tag)
                        rec["errors"].append(f"{what}: output not settled ({ve:.4f} V against {v1:.4f} V)")
                        continue
                    t50, tw = t0 + slew / 0.6 / 2 * 1e-9, (te[e] + 0.98 * H) * 1e-9
                    e_static = (rec["static_w"][s_before] * (t50 - t0) + rec["static_w"][s_after] * (tw - t50))
                    dv = (rec["vdc"][s_after][o] - rec["vdc"][s_before][o])
                    e_load = load * 1e-12 * dv * v1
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
                if tag.startswith("s5l"):
                    curve[pt["load"]] = max([curve.get(pt["load"], 0.0)] + [ed["transition"] for ed in pt["edges"]])
        if curve:
            rec["maxtran"][o] = sorted(curve.items())


