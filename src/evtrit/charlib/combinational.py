"""Combinational cells: the deck (one copy of the cell per group, op of every input state, one
tran per table point) and the measurement of every table from its waveforms."""
from __future__ import annotations

import functools
import shutil
import time
from pathlib import Path

from ..bench.levels import level_volts
from ..verify import spice
from . import CharError, leakage, power
from .capacitance import edge_capacitance, pin_capacitance
from .delay import edge
from .grid import SLEWS_NS, loads_pf, drive
from .limits import max_capacitance
from .ngspice import STEPS_PER_HALF, TRTOL, canonical_netlist
from .plan import ORDER, inverse, partner, plan
from .waves import Lower, integral, read_wrdata, value_at

T_EDGE_NS = 0.05         # first input edge


def keep_worst(tab: list[list], i: int, j: int, val: float) -> None:
    """Fold one measured edge into entry [i][j] of a table: the entry is the worst (largest) value
    over every measured edge of the table's direction (output rising: T->0, 0->+1, T->+1) and
    every sensitizing side-input vector of the arc, in whatever order they are measured."""
    tab[i][j] = val if tab[i][j] is None else max(tab[i][j], val)


def _pulse(va: float, vb: float, slew_ns: float, half_ns: float) -> str:
    r = slew_ns / 0.6
    return (f"[ {va:.6g} {vb:.6g} {T_EDGE_NS:g}n {r:.6g}n {r:.6g}n {half_ns - r:.6g}n "
            f"{4 * half_ns:.6g}n ]")


def deck(c, pex: Path, ports: list[str], corner, p: dict, half_ns: float, data_dir: str) -> str:
    """One netlist holding one copy of the cell per group, and a .control block that runs the
    states' operating points (op) and then every table point (alter the ramps and loads, tran, wrdata)."""
    ins, outs = p["inputs"], p["outputs"]
    L = [f"* characterization of {c.name} at {corner.name}", spice.header(corner, power=True),
         f".option trtol={TRTOL:g}", f".include {pex}"]
    groups = p["groups"]
    mate = partner(c)
    for g in groups:
        tag = g.key
        lv = level_volts(c, g.pin, corner)
        conn = {"VSS": "0", "VDD": f"vdd_{tag}", "VMID": f"vmid_{tag}"}
        L.append(f"Vdd_{tag} vdd_{tag} 0 {corner.vdd:g}")
        L.append(f"Vmid_{tag} vmid_{tag} 0 {corner.vmid:g}")
        for q in ins:
            conn[q] = f"in_{tag}_{q}"
            if q == g.pin:
                L.append(f"Vin_{tag}_{q} in_{tag}_{q} 0 PULSE{_pulse(lv[g.a], lv[g.b], SLEWS_NS[0], half_ns)[1:-1].join('()')}")
            elif q == mate.get(g.pin):
                lq = level_volts(c, q, corner)
                L.append(f"Vin_{tag}_{q} in_{tag}_{q} 0 PULSE"
                         f"{_pulse(lq[inverse(g.a)], lq[inverse(g.b)], SLEWS_NS[0], half_ns)[1:-1].join('()')}")
            else:
                L.append(f"Vin_{tag}_{q} in_{tag}_{q} 0 {level_volts(c, q, corner)[dict(g.side)[q]]:g}")
        for o in outs:
            conn[o] = f"o_{tag}_{o}"
            L.append(f"C_{tag}_{o} o_{tag}_{o} 0 {loads_pf(c)[0]:g}p")
        L.append(spice.instance(tag, c.name, ports, conn).rstrip())
    K = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    # leakage: the first copy is set to every input state in turn
    g0 = groups[0].key
    for k, vec in enumerate(p["vectors"]):
        for q, v in zip(ins, vec):
            x = level_volts(c, q, corner)[v]
            K.append(f"alter @vin_{g0}_{q}[pulse] = {_pulse(x, x, SLEWS_NS[0], half_ns)}"
                     if q in (groups[0].pin, mate.get(groups[0].pin)) else f"alter vin_{g0}_{q} = {x:g}")
        K += leakage.op_control(k, f"vdd_{g0}", f"vmid_{g0}", {q: f"vin_{g0}_{q}" for q in ins})
    for q, v in groups[0].side:
        K.append(f"alter vin_{g0}_{q} = {level_volts(c, q, corner)[v]:g}")
    if groups[0].pin in mate:      # the leakage states left the complement's pulse flat
        q, g = mate[groups[0].pin], groups[0]
        lq = level_volts(c, q, corner)
        K.append(f"alter @vin_{g0}_{q}[pulse] = {_pulse(lq[inverse(g.a)], lq[inverse(g.b)], SLEWS_NS[0], half_ns)}")
    vecs = ["v(in_{t}_{q}) i(vin_{t}_{q}) i(vdd_{t}) i(vmid_{t}) " .format(t=g.key, q=g.pin)
            + " ".join(f"i(vin_{g.key}_{q})" for q in ins if q != g.pin) + " "
            + " ".join(f"v(o_{g.key}_{o})" for o in outs) for g in groups]
    for i, slew in enumerate(SLEWS_NS):
        for g in groups:
            lv = level_volts(c, g.pin, corner)
            K.append(f"alter @vin_{g.key}_{g.pin}[pulse] = {_pulse(lv[g.a], lv[g.b], slew, half_ns)}")
            if g.pin in mate:
                q = mate[g.pin]
                lq = level_volts(c, q, corner)
                K.append(f"alter @vin_{g.key}_{q}[pulse] = {_pulse(lq[inverse(g.a)], lq[inverse(g.b)], slew, half_ns)}")
        for j, cl in enumerate(loads_pf(c)):
            K += [f"alter c_{g.key}_{o} = {cl:g}p" for g in groups for o in outs]
            K.append(f"tran 1p {T_EDGE_NS + 2 * half_ns:.6g}n 0 {_base_half(corner) * 1000 / STEPS_PER_HALF:.4g}p")
            K.append(f"wrdata {data_dir}/p{i}{j}.data {' '.join(vecs)}")
            K.append("destroy all")
    K += [".endc", ".end", ""]
    return "\n".join(L + K)


def measure(c, p: dict, corner, points: dict, leak_vals: dict, half_ns: float) -> dict:
    """Tables (ns, pJ), pin caps (pF) and leakage (nW) from the waveforms of every point."""
    H = half_ns * 1e-9
    # edge e's window: from just before its input ramp begins to just before the next one
    w0 = [T_EDGE_NS * 1e-9 - 1e-12, T_EDGE_NS * 1e-9 + H - 1e-12]
    vdd, vmid = corner.vdd, corner.vmid
    static = leakage.static_power(c, p["inputs"], p["vectors"], corner, leak_vals)
    index = {vec: k for k, vec in enumerate(p["vectors"])}
    res = {"leakage": [], "arcs": {}, "cap": {}, "unsettled": []}
    for vec, st in zip(p["vectors"], static):
        res["leakage"].append((vec, leakage.leakage_nw(st)))
    loads = loads_pf(c)
    n_s, n_l = len(SLEWS_NS), len(loads)
    data_of = {k: Lower(v) for k, v in points.items()}
    mate = partner(c)

    def switching(g) -> list[str]:
        return [g.pin] + ([mate[g.pin]] if g.pin in mate else [])

    @functools.cache     # asked at every load of a slew for the same two loads
    def q_switching(g, e, i, j) -> float:
        """Charge (C) delivered by the switching input source(s) of group g over edge e."""
        d = data_of[(i, j)]
        return -sum(integral(d["time"], d[f"i(vin_{g.key}_{q})"], w0[e], w0[e] + H) for q in switching(g))

    for (i, j), data in sorted(data_of.items()):
        t = data["time"]
        cl = loads[j] * 1e-12
        for g in p["groups"]:
            tag = g.key
            lvi = level_volts(c, g.pin, corner)
            # the copy's sources: VDD, VMID and the inputs held constant (a side input at +1 is a
            # rail for the cell: tclamp0's A charges the load when EN releases the clamp)
            side = [q for q in p["inputs"] if q not in switching(g)]
            sd = dict(g.side)
            cols = [(vdd, data[f"i(vdd_{tag})"]), (vmid, data[f"i(vmid_{tag})"])] + [
                (level_volts(c, q, corner)[sd[q]], data[f"i(vin_{tag}_{q})"]) for q in side]
            pwr = [-sum(v * col[n] for v, col in cols) for n in range(len(t))]
            for e, (x, y) in enumerate(((g.a, g.b), (g.b, g.a))):
                t0, t1 = w0[e], w0[e] + H
                if j == 0:     # input capacitance at the smallest load (a pass gate sees its load)
                    q = -integral(t, data[f"i(vin_{tag}_{g.pin})"], t0, t1)
                    in_dir = "rise" if ORDER[y] > ORDER[x] else "fall"
                    res["cap"].setdefault(g.pin, {}).setdefault(in_dir, []).append(
                        edge_capacitance(q, lvi[y] - lvi[x]))
                if not g.outs:
                    continue
                before, after = (g.state_a, g.state_b) if e == 0 else (g.state_b, g.state_a)
                t_in50 = t0 + 1e-12 + SLEWS_NS[i] / 0.6 / 2 * 1e-9
                srcs = ["VDD", "VMID"] + side
                p_before = sum(static[index[before]][k] for k in srcs)
                p_after = sum(static[index[after]][k] for k in srcs)
                e_sup = integral(t, pwr, t0, t1)
                for o, oa, ob in g.outs:
                    lo = level_volts(c, o, corner)
                    va, vb = (lo[oa], lo[ob]) if e == 0 else (lo[ob], lo[oa])
                    vo = data[f"v(o_{tag}_{o})"]
                    m = edge(t, vo, t0 + 1e-12, SLEWS_NS[i], (va, vb))    # the ramp's start
                    v_end = value_at(t, vo, t1)
                    if m is None or not power.settled(v_end, va, vb):
                        res["unsettled"].append(f"{tag} {o} point {i},{j} edge {e}")
                        continue
                    # who charged the load: the share of its charge that the switching input
                    # delivered, from the smallest to the largest load of this slew
                    share = ((q_switching(g, e, i, n_l - 1) - q_switching(g, e, i, 0))
                             / ((loads[-1] - loads[0]) * 1e-12 * (vb - va)))
                    passing = power.is_pass_edge(share, f"{c.name}: edge {x}->{y} of {g.pin} (group "
                                                        f"{tag}, slew {SLEWS_NS[i]})")
                    e_load = power.load_energy(cl, va, v_end, vb, passing)
                    direction = "rise" if vb > va else "fall"
                    e_int = power.internal_energy(e_sup, p_before, p_after, t0, t_in50, t1, e_load)
                    arc = res["arcs"].setdefault(f"{o}|{g.pin}", {})
                    for name, val in ((f"cell_{direction}", m["delay"] * 1e9),
                                      (f"{direction}_transition", m["transition"] * 1e9),
                                      (f"{direction}_power", e_int * 1e12)):
                        keep_worst(arc.setdefault(name, [[None] * n_l for _ in range(n_s)]), i, j, val)
                    label = f"{x}->{y}:{oa if e == 0 else ob}->{ob if e == 0 else oa}"
                    arc.setdefault("edges", set()).add(label)
                    if passing:
                        arc.setdefault("pass_edges", set()).add(label)
    for arc in res["arcs"].values():
        arc["edges"] = sorted(arc["edges"])
        if "pass_edges" in arc:
            arc["pass_edges"] = sorted(arc["pass_edges"])
        for k, tab in arc.items():
            if k not in ("edges", "pass_edges") and any(v is None for row in tab for v in row):
                res["unsettled"].append(f"{k} incomplete")
    return res


def _base_half(corner) -> float:
    """The half period (ns) of a binary cell; the largest time step is this / STEPS_PER_HALF
    (20 ps at tt, 27 ps at ss) whatever the window: a longer window must not coarsen the edges."""
    return (4.0 if corner.lib == "tt" else 6.0) + SLEWS_NS[-1] / 0.6


def _settle_estimate(c, corner) -> float:
    """First guess of the half period (ns), doubled until every output settles within 1%. Idle
    time is cheap, so the guess is generous: 4x for cells with a ternary or sub-rail pin, whose
    outputs creep onto VMID or switch from a weak sub-rail drive (measured: 12 to 64 ns)."""
    return _base_half(corner) * (4 if (c.ternary_pins or c.pin_rails) else 1)


def characterize_corner(c, ext, corner, workdir: Path) -> dict:
    p = plan(c)
    workdir.mkdir(parents=True, exist_ok=True)
    half = _settle_estimate(c, corner)
    pex, ports = canonical_netlist(ext.pex_spice, workdir / f"{c.name}.canonical.spice")
    t0 = time.time()
    for attempt in range(4):
        dd = workdir / f"points_{corner.lib}"
        if dd.exists():
            shutil.rmtree(dd)
        dd.mkdir(parents=True)
        text = deck(c, pex, ports, corner, p, half, dd.name)
        leak_vals, log = spice.run_deck(text, workdir, f"char_{corner.lib}")
        points = {(i, j): read_wrdata(dd / f"p{i}{j}.data")
                  for i in range(len(SLEWS_NS)) for j in range(len(loads_pf(c)))}
        res = measure(c, p, corner, points, leak_vals, half)
        if not res["unsettled"]:
            break
        half *= 2
    else:
        raise CharError(f"{c.name} at {corner.name}: outputs never settle: {res['unsettled'][:4]}")
    res["half_ns"] = half
    res["seconds"] = round(time.time() - t0, 2)
    return finish(c, p, corner, res)


def finish(c, p, corner, res) -> dict:
    """Everything the Liberty writer needs, as plain JSON-able data."""
    ins, outs = p["inputs"], p["outputs"]
    pins = {}
    for pin in ins:
        pins[pin] = {"direction": "input", **pin_capacitance(res["cap"].get(pin, {}))}
    for o in outs:
        timing = []
        for pin in ins:
            arc = res["arcs"].get(f"{o}|{pin}")
            if not arc:
                continue
            timing.append({"related_pin": pin, "timing_sense": p["unate"][(o, pin)],
                           "edges": arc["edges"], "pass_edges": arc.get("pass_edges", []),
                           **{k: v for k, v in arc.items() if k not in ("edges", "pass_edges")}})
        pins[o] = {"direction": "output", "function": p["functions"].get(o),
                   "three_state": p["three_state"].get(o), "timing": timing,
                   "max_capacitance": max_capacitance(loads_pf(c), timing)}
    leak = []
    for vec, nw in res["leakage"]:
        leak.append({"state": dict(zip(ins, vec)), "nW": nw})
    return {"cell": c.name, "corner": corner.name, "pins": pins, "leakage": leak,
            "loads": list(loads_pf(c)), "drive": drive(c), "half_ns": res["half_ns"],
            "seconds": res["seconds"]}


def no_logic(c, ext, corner, workdir: Path) -> dict:
    """Leakage only (taps, fill, decap, ties): one op, outputs unloaded."""
    p = plan(c)
    t0 = time.time()
    conn = {"VSS": "0", "VDD": "vdd_l", "VMID": "vmid_l"}
    conn.update({o: f"o_{o}" for o in p["outputs"]})
    text = "\n".join([f"* leakage of {c.name} at {corner.name}", spice.header(corner, power=True),
                      f".include {ext.pex_spice}", f"Vdd_l vdd_l 0 {corner.vdd:g}",
                      f"Vmid_l vmid_l 0 {corner.vmid:g}",
                      spice.instance("L", c.name, ext.ports, conn).rstrip(),
                      ".control", "option numdgt=10", *leakage.op_control(0, "vdd_l", "vmid_l", {}),
                      ".endc", ".end", ""])
    vals, _ = spice.run_deck(text, workdir, f"char_{corner.lib}")
    res = measure(c, dict(p, groups=[], vectors=[()]), corner, {}, vals, 1.0)
    res["half_ns"] = 0.0
    res["seconds"] = round(time.time() - t0, 2)
    return finish(c, p, corner, res)
