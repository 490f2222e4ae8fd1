"""Comparison of the checker's records with a Liberty file (pure Python, no simulation).

Every checked value is a *point*: (cell, corner, entry, where, Liberty value, measured value).
A point fails when |Liberty - measured| > rel * |measured| + abs, with (rel, abs) from
TOLERANCES for its entry type and kind of point ("grid": a table index point; "offgrid": the
interior point off the grid, where the Liberty value is its bilinear interpolation). Each
failure line names the tolerance it broke. Tables take the worst (largest) measured value over
every transition of the output direction and every sensitizing state (definition 3).

The points come from the Liberty, not from the records: every table must have the checked
index (``index`` fails otherwise), and every entry of it is compared with the measurement at
its own index point; an entry without one fails as "not measured". So no entry of a table is
left out, whatever the records hold.
"""
from __future__ import annotations

import statistics

from . import decks as D
from . import declared
from . import reader
from .static import parse_key

# entry type -> {"grid": (rel, abs), "offgrid": (rel, abs)}; abs in the entry's unit. Measured
# agreement on a correct library (the committed tt and ss files, every entry of every table of
# every row cell, 9622 points, 2026-12-17; largest error beyond the abs floor, grid / off-grid)
# and what each tolerance must still catch:
#   entry          agreement (grid / off-grid)   tolerance        must catch
#   delay          1.2 % / 4.1 %  (interpolation) 3 % / 8 %  +2 ps  x2, x0.5, swap, best-of (sti)
#   transition     1.0 % / 11.0 % (tgate, interp.) 4 % / 15 % +2 ps  x2, x0.5, swap, best-of
#   power          0.9 % / 3.2 %                  5 % / 8 % +0.3 fJ x2, sign (values > 0.3 fJ)
#   capacitance    inside the abs floor           3 % +0.1 fF       x2
#   leakage        3.6 %                          5 % +5e-5 nW      x2
#   max_capacitance all inside the 1.25 bracket   factor 1.25       x2, x0.5, negative
#   constraint     grid: 8 ps (tt), 26 ps (ss hold rise at 1.2/1.2 ns); off-grid: 40 ps
#                  (interpolation of the 3x3 table)  20 ps + 2 % of (D + CLK slew) grid,
#                  40 ps + 4 % off-grid             setup<->hold swap, x2
#   sense          exact                          exact              a flipped sense / type
TOLERANCES = {
    "delay":       {"grid": (0.03, 0.002), "offgrid": (0.08, 0.002), "unit": "ns"},
    "transition":  {"grid": (0.04, 0.002), "offgrid": (0.15, 0.002), "unit": "ns"},
    "power":       {"grid": (0.05, 0.0003), "offgrid": (0.08, 0.0003), "unit": "pJ"},
    "capacitance": {"grid": (0.03, 0.0001), "offgrid": (0.03, 0.0001), "unit": "pF"},
    "leakage":     {"grid": (0.05, 0.00005), "offgrid": (0.05, 0.00005), "unit": "nW"},
    # max_capacitance M: worst transition at the largest slew <= max_transition at M / f and
    # >= max_transition at M * f (one side where M is clamped at the table's end); f = rel
    "max_capacitance": {"grid": (1.25, 0.0), "offgrid": (1.25, 0.0), "unit": "pF"},
    # setup / hold: a capture with D changing s + tol from the edge must pass and s - tol must
    # fail; tol = abs + rel * (D slew + CLK slew) (ns)
    "constraint":  {"grid": (0.02, 0.020), "offgrid": (0.04, 0.040), "unit": "ns"},
    # timing_sense, timing_type and the arcs themselves must match exactly
    "sense":       {"grid": (0.0, 0.0), "offgrid": (0.0, 0.0), "unit": ""},
}
ENTRY_TOL = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
             "fall_transition": "transition", "rise_power": "power", "fall_power": "power",
             "capacitance": "capacitance", "rise_capacitance": "capacitance",
             "fall_capacitance": "capacitance", "leakage_power": "leakage",
             "cell_leakage_power": "leakage", "leakage_state": "leakage",
             "max_capacitance": "max_capacitance", "setup_rising": "constraint",
             "hold_rising": "constraint", "timing_sense": "sense", "timing_type": "sense", "arc": "sense",
             "index": "sense", **{e: "sense" for e in declared.ENTRIES}}


def constraint_tol(s: float, tag: str) -> float:
    """The setup/hold tolerance at a checked point (tag lo / mid / hi of sequential.constraint_points)."""
    from .sequential import constraint_points
    rel, ab = TOLERANCES["constraint"]["offgrid" if tag == "mid" else "grid"]
    _, sd, sc = next(p for p in constraint_points() if p[0] == tag)
    return ab + rel * (sd + sc)


def worst(edges: list[dict], direction: str, key: str, pick=max) -> float | None:
    vals = [e[key] for e in edges if e["dir"] == direction]
    return pick(vals) if vals else None


def energy(e: dict) -> float:
    if "energy" in e:
        return e["energy"]
    return e["energy_total"] - e["clk_pin_energy"]


class Checker:
    def __init__(self, cell: str, corner: str):
        self.cell, self.corner, self.points = cell, corner, []

    def num(self, entry: str, where: str, lib: float | None, meas: float | None, kind: str = "grid"):
        tname = ENTRY_TOL[entry]
        rel, ab = TOLERANCES[tname][kind]
        if lib is None or meas is None:
            self.points.append({"entry": entry, "where": where, "lib": lib, "meas": meas, "ok": False,
                                "tol": f"{tname}/{kind}", "err": None,
                                "why": "missing in the Liberty" if lib is None else "not measured"})
            return
        ok = abs(lib - meas) <= rel * abs(meas) + ab
        err = (lib - meas) / abs(meas) if meas else (0.0 if lib == meas else float("inf"))
        self.points.append({"entry": entry, "where": where, "lib": lib, "meas": meas, "ok": ok,
                            "tol": f"{tname}/{kind} ({rel:g} rel + {ab:g} {TOLERANCES[tname]['unit']})",
                            "err": err, "excess": abs(lib - meas) / (rel * abs(meas) + ab) if (rel or ab) else 0})

    def same(self, entry: str, where: str, lib, meas):
        self.points.append({"entry": entry, "where": where, "lib": lib, "meas": meas, "ok": lib == meas,
                            "tol": "sense/exact", "err": None if lib == meas else float("inf")})

    def flag(self, entry: str, where: str, ok: bool, why: str, tol: str):
        self.points.append({"entry": entry, "where": where, "lib": None, "meas": None, "ok": ok,
                            "tol": tol, "err": None if ok else float("inf"), "why": why})


def _same(a: float, b: float) -> bool:
    return abs(a - b) <= 1e-9 * max(1.0, abs(a), abs(b))


def _axis(got, want) -> bool:
    """One index of a table equals the checked one (both absent for a one-index table)."""
    if got is None or want is None:
        return got is None and want is None
    return len(got) == len(want) and all(_same(a, b) for a, b in zip(got, want))


def _index(ck: Checker, where: str, tab, xs, ys) -> None:
    """A table's index must be the checked grid (then every entry is one of its points)."""
    if not (_axis(tab.index_1, xs) and _axis(tab.index_2, ys)):
        ck.flag("index", where, False, f"table index {tab.index_1} x {tab.index_2} is not the checked grid "
                f"{list(xs)} x {list(ys) if ys else None}", "sense/exact")


def _points(measured: dict, xs, ys) -> list[tuple]:
    """(x, y, kind, measured point or None): every point of the grid xs x ys (ys None: a
    one-index table) whether measured or not, a missing one with None (a failure: "not
    measured"), then the measured points off the grid."""
    on = {}
    for tag, pt in measured.items():
        i = next((k for k, x in enumerate(xs) if _same(x, pt["slew"])), None)
        j = 0 if ys is None else next((k for k, y in enumerate(ys) if _same(y, pt["load"])), None)
        on[(i, j) if i is not None and j is not None else tag] = pt
    out = [(x, y, "grid", on.get((i, j))) for i, x in enumerate(xs) for j, y in enumerate(ys or [None])]
    return out + [(pt["slew"], pt["load"], "offgrid", pt) for k, pt in sorted(on.items(), key=lambda t: str(t[0]))
                  if not isinstance(k, tuple)]


def compare_cell(rec: dict, lc: reader.Cell | None, lib: reader.Library) -> Checker:
    ck = Checker(rec["cell"], rec["corner"])
    if lc is None:
        ck.flag("arc", "cell", False, "cell missing in the Liberty", "sense/exact")
        return ck
    declared.cell_points(ck, rec, lc)
    loads = D.loads(rec["cell"])
    # --- timing arcs and their power
    lib_arcs = {(o, a.related): a for o, p in lc.pins.items() for a in p.timing
                if a.timing_type not in ("setup_rising", "hold_rising")}
    mine = rec.get("arcs", {})
    for (o, r) in sorted(set(lib_arcs) | {tuple(k.split("|")) for k in mine}):
        where = f"{r}->{o}"
        la, ma = lib_arcs.get((o, r)), mine.get(f"{o}|{r}")
        if la is None or ma is None:
            ck.flag("arc", where, False, "arc missing in the Liberty" if la is None else
                    "arc in the Liberty that the checker's DC analysis does not find", "sense/exact")
            continue
        ck.same("timing_sense", where, la.timing_sense, ma["sense"])
        ck.same("timing_type", where, la.timing_type, ma["type"])
        pw = lc.pins[o].power.get(r, {})
        for t, tab in list(la.tables.items()) + list(pw.items()):
            _index(ck, f"{where} {t}", tab, D.SLEWS, loads)
        for x, y, kind, pt in _points(ma["points"], D.SLEWS, loads):
            at = f"{where} @({x:g} ns, {y:g} pF)"
            edges = pt["edges"] if pt else []
            for d in ("rise", "fall"):
                for t, key in ((f"cell_{d}", "delay"), (f"{d}_transition", "transition")):
                    tab = la.tables.get(t)
                    ck.num(t, at, tab.at(x, y) if tab else None, worst(edges, d, key), kind)
                tab = pw.get(f"{d}_power")
                vals = [energy(e) for e in edges if e["dir"] == d]
                ck.num(f"{d}_power", at, tab.at(x, y) if tab else None, max(vals) if vals else None, kind)
    # --- an input pin's own internal energy (the flip-flop's CLK with Q unchanged, D with CLK low)
    for pin, rows in sorted(rec.get("pin_power", {}).items()):
        own = lc.pins[pin].power.get("") if pin in lc.pins else None
        for t, tab in (own or {}).items():
            _index(ck, f"{pin} pin {t}", tab, D.SLEWS, None)
        for x, _, kind, r in _points({row["tag"]: {**row, "load": None} for row in rows}, D.SLEWS, None):
            for t in ("rise_power", "fall_power"):
                tab = (own or {}).get(t)
                ck.num(t, f"{pin} pin @({x:g} ns)", tab.at(x) if tab else None, r[t] if r else None, kind)
    # --- max_capacitance of each output
    for o, curve in rec.get("maxtran", {}).items():
        M = lc.pins[o].max_capacitance if o in lc.pins else None
        if M is None:
            ck.flag("max_capacitance", o, False, "no max_capacitance", "max_capacitance")
            continue
        f = TOLERANCES["max_capacitance"]["grid"][0]
        xs, ys = [c[0] for c in curve], [c[1] for c in curve]

        def tr(x):
            i = 0
            while i < len(xs) - 2 and x > xs[i + 1]:
                i += 1
            return ys[i] + (x - xs[i]) * (ys[i + 1] - ys[i]) / (xs[i + 1] - xs[i])
        lo, hi, mt = loads[0], loads[-1], lib.max_transition
        ok, why = True, ""
        if not (lo * (1 - 1e-6) <= M <= hi * (1 + 1e-6)):
            ok, why = False, f"{M:g} pF outside the table's loads [{lo:g}, {hi:g}]"
        else:
            if M < hi * (1 - 1e-6) and tr(M * f) < mt:
                ok, why = False, f"worst transition at M*{f:g} = {M * f:g} pF is {tr(M * f):.4f} ns < {mt:g} ns"
            if M > lo * (1 + 1e-6) and tr(M / f) > mt:
                ok, why = False, f"worst transition at M/{f:g} = {M / f:g} pF is {tr(M / f):.4f} ns > {mt:g} ns"
        ck.points.append({"entry": "max_capacitance", "where": o, "lib": M, "meas": None, "ok": ok,
                          "tol": f"max_capacitance (factor {f:g})", "err": None if ok else float("inf"),
                          "why": why or f"transition {tr(max(lo, min(hi, M / f))):.3f}..{tr(max(lo, min(hi, M * f))):.3f} ns"})
    # --- pin capacitance
    for p, cp in sorted(rec.get("caps", {}).items()):
        lp = lc.pins.get(p)
        r = statistics.mean(cp["rise"]) if cp["rise"] else None
        f_ = statistics.mean(cp["fall"]) if cp["fall"] else None
        m = (r + f_) / 2 if r is not None and f_ is not None else None
        for entry, val in (("rise_capacitance", r), ("fall_capacitance", f_), ("capacitance", m)):
            ck.num(entry, p, getattr(lp, entry) if lp else None, val)
    # --- leakage
    leak = rec.get("leakage", {})
    if leak:
        ck.num("cell_leakage_power", "cell", lc.leakage, statistics.mean(leak.values()))
        states = {k: parse_key(k) for k in leak}
        for w, val in sorted(lc.when.items()):
            try:
                sel = [leak[k] for k, s in states.items() if declared.holds_in(w, s)] if w else list(leak.values())
            except declared.ExprError as e:
                ck.flag("leakage_power", f"when {w}", False, str(e), "leakage")
                continue
            ck.num("leakage_power", f"when {w}", val, statistics.mean(sel) if sel else None)
        tern = any(v not in ("0", "1") for s in states.values() for v in s.values()) or \
            any(k in lc.states for k in leak)
        if tern or lc.states:
            for k in sorted(set(leak) | set(lc.states)):
                ck.num("leakage_state", f"state {k}", lc.states.get(k), leak.get(k))
        if any(v < 0 for v in [lc.leakage or 0] + list(lc.when.values()) + list(lc.states.values())):
            ck.flag("cell_leakage_power", "cell", False, "negative leakage in the Liberty", "leakage")
    # --- setup / hold: every table on the checked grid, and at each of its points a capture that
    # must pass and one that must fail
    cons = rec.get("constraints")
    for pin in lc.pins.values():
        for a in pin.timing:
            kind = {"setup_rising": "setup", "hold_rising": "hold"}.get(a.timing_type)
            for t, tab in sorted(a.tables.items()) if kind else []:
                _index(ck, f"{pin.name} {a.timing_type} {t}", tab, D.CONSTRAINT_SLEWS, D.CONSTRAINT_SLEWS)
                d = "rise" if t.startswith("rise") else "fall"
                for sd in D.CONSTRAINT_SLEWS if cons is not None else []:
                    for sc in D.CONSTRAINT_SLEWS:
                        got = {x["expect"] for x in cons if (x["kind"], x["dir"]) == (kind, d)
                               and _same(x["sd"], sd) and _same(x["sc"], sc)}
                        if got != {"pass", "fail"}:
                            ck.flag(a.timing_type, f"{d}_constraint @(D {sd:g} ns, CLK {sc:g} ns)", False,
                                    "not measured", "constraint")
    for t in cons or []:
        entry = f"{t['kind']}_rising"
        kind = "offgrid" if t["tag"] == "mid" else "grid"
        ok = t["passed"] == (t["expect"] == "pass")
        ck.flag(entry, f"{t['dir']}_constraint @(D {t['sd']:g} ns, CLK {t['sc']:g} ns) = {t['s']:.4f} ns: "
                f"D at {t['probe']:.4f} ns {'passes' if t['passed'] else 'fails'}", ok,
                f"must {t['expect']}", f"constraint/{kind} ({constraint_tol(t['s'], t['tag']):g} ns)")
    for e in rec.get("errors", []):
        ck.flag("arc", "simulation", False, e, "sense/exact")
    return ck


def compare(records: list[dict], liberty) -> list[dict]:
    """All points of every record against a Liberty (text or reader.Library) of the same corner."""
    lib = liberty if isinstance(liberty, reader.Library) else reader.read(liberty)
    ck = Checker("library", lib.corner_name)
    declared.header_points(ck, lib)
    out = [{"cell": ck.cell, "corner": ck.corner, **p} for p in ck.points]
    for rec in records:
        if rec["corner"] != lib.corner_name:
            raise ValueError(f"record of {rec['cell']} is for {rec['corner']}, the Liberty for {lib.corner_name}")
        ck = compare_cell(rec, lib.cells.get(rec["cell"]), lib)
        for p in ck.points:
            out.append({"cell": rec["cell"], "corner": rec["corner"], **p})
    return out


def failures(points: list[dict]) -> list[dict]:
    return [p for p in points if not p["ok"]]


def line(p: dict) -> str:
    err = "" if p.get("err") in (None, float("inf")) else f" error {100 * p['err']:+.1f}%"
    val = "" if p.get("lib") is None and p.get("meas") is None else f" Liberty {p.get('lib')} measured {p.get('meas')}"
    why = f" ({p['why']})" if p.get("why") else ""
    return f"{p['cell']} {p['corner']} {p['entry']} {p['where']}:{val}{err}{why} [tolerance {p['tol']}]"
