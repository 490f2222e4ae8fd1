"""Benches of the structures, on the Magic-extracted netlist (R and C) of the whole structure.

Every bench states its corner (verify/spice.py: kit models from the combined library, corner
temperature and VDD, VMID = VDD/2), uses ``.option method=gear reltol=1e-4 gmin=1e-15`` and
loads every output pin with the pad-sized load PAD_LOAD_PF (pad, ESD, bond wire, board trace and
probe). Internal nodes are probed by the names the description gives them (the structure labels
every routed net).

ring     EN low for 1 ns, then high (50 ps edge); time step at most 5 ps at tt, 10 ps at ss
         (ternary rings, at tens of MHz: 100 / 200 ps); the period moves by < 0.3 % against a
         2 ps (20 ps) step. The run holds, after a settling time of SETTLE_PERIODS, the whole
         path from the ring to the OUT pin: 1.5 x 2^K + 1 periods (K divider stages), so that the
         last divided output and OUT show one full period after their first, possibly partial,
         half period, all periods by the Liberty estimate of the ring at the bench's corner
         (designs.loop_period_ns); a run too short for that (the ring slower than its estimate)
         is run again twice as long, at most RERUNS times. Measured after settling: the ring's
         tap node, mean period over up to 10 (ternary: 5) rising crossings of VDD/2 (at least 2),
         min/max (swing); the last full period in the run of every divided output and of the
         OUT pin (its last crossing of VDD/2 and the one two before it, from the written
         waveforms: the first toggles after EN may be partial, the counter starting from its
         power-up state), and OUT's min/max; mean VDD and VMID supply currents over that period
         of OUT (whole structure: ring, readout, dividers, pad driver and the pad load's charge,
         each through whole periods of its own).
chain    IN rises at 1 ns and falls at half the run (between the cell's specified input levels:
         rail to rail, or VSS to VMID for a shifter from the lower sub-rail); the run is 20 ns
         (tt) / 30 ns (ss), x 8 for ternary cells, x 6 for shifters (a 16-stage ls_lo2full
         chain takes 57 ns to its last tap at ss on the falling edge); the 50 % crossing
         of IN, every internal tap node and every TAP pin (with its pad load), both edges.
         Pass: every crossing found, in order along the chain, and the rising edge out of the
         last tap before IN falls. Operating point by a 10 us pseudo-transient (optran).
array    DC (.op) for every address and every input value: the voltage on OUT (the level a
         bench reads with a voltmeter), decoded through the windows of bench/levels.py and
         compared with the cell's Verilog model. Transient: address steps between cells with
         opposite outputs, select (address 50 %) to OUT 50 % delay into the pad load.
readout  The pad driver (inv_x1 -> inv_x4 -> inv_x16) alone, as a structure: a square wave in,
         10-90 % rise and fall times into the pad load, from which the readout bandwidth is
         stated as f_max = 1 / (4 t_max) (each half period at least twice the slower edge).
"""
from __future__ import annotations

import math
from pathlib import Path

from ..bench import levels, model
from ..verify.extract import Extraction
from ..verify.run import SPICEINIT, SPICEINIT_LARGE, ToolError, run
from ..verify.spice import _FATAL, _MEAS, Corner, header, instance, read_wrdata, supplies
from .core import PAD_LOAD_PF, Design

SETTLE_PERIODS = 2  # estimated ring periods after EN before anything is measured
RERUNS = 2          # a run too short for the OUT pin's period is run again, twice as long
RING_RISES = {"binary": 10, "ternary": 5}
DC_STEP = 0.05      # array DC: selector step (vector k at SEL = k)
DC_HOLD = 0.4       # each vector's sources are flat for |SEL - k| <= DC_HOLD
RING_STEP = {"binary": {"tt": 5, "ss": 10}, "ternary": {"tt": 100, "ss": 200}}   # max time step, ps


def run_deck(deck: str, workdir: Path, name: str, spiceinit: str = SPICEINIT_LARGE) -> tuple[dict[str, float], str]:
    """verify.spice.run_deck, except that a measurement that finds nothing (a ring that
    quenched, a divider that did not toggle twice in the run) is a missing value, not an error;
    every other error of the simulator still raises. ``spiceinit``: the kit's spinit settings
    (fast loading of a large netlist) unless a bench converges better without them: the array's
    DC sweep needs gmin stepping at many points under ``ngbehavior=hsa`` (5x slower, measured)."""
    import os
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    f = workdir / f"{name}.sp"
    f.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS=os.environ.get("OMP_NUM_THREADS", "1"))
    out = run(["ngspice", "-b", f.name], workdir, f"{name}.log", timeout=4 * 3600, env=env,
              spiceinit=spiceinit)
    for line in out.splitlines():
        low = line.lower()
        if "measure" in low and ("out of interval" in low or "failed" in low):
            continue
        for bad in _FATAL:
            if bad.lower() in low:
                raise ToolError(f"ngspice ({name}): {line.strip()}")
    vals = {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(out)}
    return vals, out


def _deck(corner: Corner, ext: Extraction, conn: dict[str, str], title: str, power: bool = True) -> list[str]:
    """``power``: the bench measures supply current (gear, reltol 1e-4, gmin 1e-15); benches that
    measure only delays and levels (chain, array) use the kit's default integration."""
    return [f"* {title} at {corner.name}", header(corner, power), f".include {ext.pex_spice}", supplies(corner),
            instance("DUT", ext.cell, ext.ports, conn)]


def ring_time_ns(period_est_ns: float, dividers: int, kind: str) -> tuple[float, float]:
    """(settling time, run length), ns, from the estimated period: settle SETTLE_PERIODS, then
    1.5 x 2^K + 1 periods (the last divider's first half period, partial as the counter starts
    from its power-up state, then a full period) or the ring's own count of rises, whichever is
    more."""
    ts = 1.05 + SETTLE_PERIODS * period_est_ns
    return ts, ts + max(1.5 * 2 ** dividers + 1, RING_RISES[kind]) * period_est_ns


def ring(d: Design, ext: Extraction, corner: Corner, workdir: Path) -> dict:
    from .designs import loop_period_ns
    kind = "ternary" if d.meta["ternary"] else "binary"
    p_est = loop_period_ns(d.insts, d.meta["loop"], corner.name)
    ts, T = ring_time_ns(p_est, d.meta["dividers"], kind)
    for rnd in range(RERUNS + 1):
        res = _ring_run(d, ext, corner, workdir, ts, T)
        res["period_est_ns"], res["runs"] = p_est, rnd + 1
        if not res["f_MHz"] or (all(x["f_MHz"] for x in res["divided"]) and res["out"]["f_MHz"]):
            return res
        T = ts + 2 * (T - ts)
    return res


def _ring_run(d: Design, ext: Extraction, corner: Corner, workdir: Path, ts: float, T: float) -> dict:
    vdd, vm = corner.vdd, corner.vmid
    kind = "ternary" if d.meta["ternary"] else "binary"
    nr = RING_RISES[kind]
    tap = d.meta["tap"]
    conn = {"EN": "EN", "OUT": "OUT", "VDD": "VDD", "VSS": "VSS", "VMID": "VMID"}
    deck = _deck(corner, ext, conn, f"ring bench {d.name}")
    deck += [f"VEN EN 0 PWL(0 0 1n 0 1.05n {vdd:g})", f"CLOAD OUT 0 {PAD_LOAD_PF:g}p",
             f".tran {RING_STEP[kind][corner.lib]}p {T:g}n", ".control", "set num_threads=1", "run"]
    node = f"v(xdut.{tap})"
    rises = sorted({1, 2, 3, 4, 6, nr // 2 + 1, nr + 1})
    deck += [f"meas tran tr_{k} WHEN {node}={vm:g} RISE={k} TD={ts:g}n" for k in rises]
    deck += [
             f"meas tran vmax MAX {node} FROM={ts:g}n TO={T:g}n",
             f"meas tran vmin MIN {node} FROM={ts:g}n TO={T:g}n",
             f"meas tran vend FIND {node} AT={T:g}n",
             f"meas tran idd AVG i(VVDD) FROM={ts:g}n TO={T:g}n",
             f"meas tran imid AVG i(VVMID) FROM={ts:g}n TO={T:g}n",
             f"meas tran iss AVG i(VVSS) FROM={ts:g}n TO={T:g}n"]
    probes = [f"v(xdut.{c})" for c in d.meta["divided"][1:]] + ["v(OUT)"]
    deck += [f"meas tran out_max MAX v(OUT) FROM={ts:g}n TO={T:g}n",
             f"meas tran out_min MIN v(OUT) FROM={ts:g}n TO={T:g}n",
             f"wrdata ring_{corner.lib}_supply.txt i(VVDD) i(VVMID)",
             f"wrdata ring_{corner.lib}_divided.txt {' '.join(probes)}", ".endc", ".end", ""]
    vals, _ = run_deck("\n".join(deck), workdir, f"ring_{corner.lib}")
    res = {"corner": corner.name, "vdd": vdd, "t_settle_ns": ts, "t_stop_ns": T, "tap": tap,
           "vmax": vals.get("vmax"), "vmin": vals.get("vmin"), "vend": vals.get("vend"),
           "idd_uA": -vals.get("idd", math.nan) * 1e6, "imid_uA": -vals.get("imid", math.nan) * 1e6}
    cross = _crossings(Path(workdir) / f"ring_{corner.lib}_divided.txt", len(probes), vm, ts * 1e-9)
    last = last_rise(vals, rises)
    res["periods_measured"] = last - 1 if last >= 3 else 0
    if last >= 3 and "tr_1" in vals:
        # the mean period over every whole period the run holds after settling (up to nr)
        res["period_ns"] = (vals[f"tr_{last}"] - vals["tr_1"]) / (last - 1) * 1e9
        res["f_MHz"] = 1e3 / res["period_ns"]
        # supply currents averaged over OUT's last full period (2^K whole ring periods, every
        # divider and the pad load through whole periods too), else over the ring's periods
        t0, t1 = supply_window(cross[-1], vals["tr_1"], vals[f"tr_{last}"])
        avg = _window_mean(Path(workdir) / f"ring_{corner.lib}_supply.txt", t0, t1)
        res["supply_window_ns"] = [t0 * 1e9, t1 * 1e9]
        if avg:
            res["idd_uA"], res["imid_uA"] = -avg[0] * 1e6, -avg[1] * 1e6
    else:
        res["period_ns"] = None
        res["f_MHz"] = None
    sw = (res["vmax"] or 0) - (res["vmin"] or 0)
    res["swing_V"] = sw
    res["rail_to_rail"] = rail_to_rail(res["f_MHz"], res["vmin"], res["vmax"], vdd)
    res["oscillates"] = bool(res["f_MHz"]) and sw >= 0.8 * vdd
    K = d.meta["dividers"]
    expect = (lambda k: res["f_MHz"] / 2 ** k if res["f_MHz"] else None)
    res["divided"] = [{"k": k, "node": d.meta["divided"][k], "f_expected_MHz": expect(k)} | last_period(cross[k - 1])
                      for k in range(1, K + 1)]
    res["out"] = {"k": K, "node": "OUT", "f_expected_MHz": expect(K), "vmin": vals.get("out_min"),
                  "vmax": vals.get("out_max")} | last_period(cross[-1])
    res["f_out_MHz"] = res["out"]["f_MHz"]
    res["divider_ok"] = divider_ok(res["divided"])
    res["out_ok"] = out_ok(res["out"], vdd)
    return res


def last_rise(vals: dict[str, float], rises: list[int]) -> int:
    """The highest k of the tap node's rising crossings tr_k that the run holds (0: none): the
    mean period runs from tr_1 to it."""
    got = [k for k in rises if f"tr_{k}" in vals]
    return max(got) if got else 0


def last_period(c: list[float]) -> dict:
    """The last full period in the run of a waveform crossing VDD/2 at the times c: the last
    crossing and the one two before it (the first toggles after EN may be partial: the counter
    starts from its power-up state)."""
    if len(c) < 3:
        return {"f_MHz": None, "crossings": len(c)}
    return {"f_MHz": 1e3 / ((c[-1] - c[-3]) * 1e9), "crossings": len(c),
            "window_ns": [c[-3] * 1e9, c[-1] * 1e9]}


def supply_window(out_cross: list[float], t_first: float, t_last: float) -> tuple[float, float]:
    """The window of the supply currents: OUT's last full period (2^K whole ring periods, every
    divider and the pad load through whole periods too), else the ring's measured periods
    (t_first .. t_last)."""
    return (out_cross[-3], out_cross[-1]) if len(out_cross) >= 3 else (t_first, t_last)


# the ring's pass marks (spec, Pass marks: "oscillates rail to rail"): the tap node below
# RAIL_LO and above RAIL_HI of VDD while oscillating; every divided output, and the OUT pin,
# within DIVIDER_TOL of the ring frequency / 2^k; OUT below RAIL_LO and above RAIL_HI (the pad
# driver follows it)
RAIL_LO, RAIL_HI, DIVIDER_TOL = 0.1, 0.9, 0.05


def rail_to_rail(f_mhz: float | None, vmin: float | None, vmax: float | None, vdd: float) -> bool:
    return bool(f_mhz) and vmin is not None and vmax is not None and vmin <= RAIL_LO * vdd and vmax >= RAIL_HI * vdd


def _ratio_ok(x: dict) -> bool:
    return bool(x.get("f_MHz") and x.get("f_expected_MHz")) and abs(x["f_MHz"] / x["f_expected_MHz"] - 1) < DIVIDER_TOL


def divider_ok(div: list[dict]) -> bool:
    """Every divided output measured in the run and within DIVIDER_TOL of the ring's / 2^k."""
    return bool(div) and all(_ratio_ok(x) for x in div)


def out_ok(out: dict, vdd: float) -> bool:
    """The OUT pin measured in the run, within DIVIDER_TOL of the ring's / 2^K, and swinging
    below RAIL_LO and above RAIL_HI of VDD into the pad load."""
    return _ratio_ok(out) and rail_to_rail(out.get("f_MHz"), out.get("vmin"), out.get("vmax"), vdd)


def _wrdata(path: Path) -> list[list[float]] | None:
    """The rows of an ngspice wrdata file (verify.spice.read_wrdata); None when it is missing."""
    try:
        return read_wrdata(path)
    except OSError:
        return None


def _crossings(path: Path, n: int, level: float, t0: float) -> list[list[float]]:
    """Times after t0 at which each of the n waveforms of a wrdata file (t, y columns in pairs)
    crosses level, both ways, by linear interpolation between the simulator's points."""
    out: list[list[float]] = [[] for _ in range(n)]
    rows = _wrdata(path) or []
    for a, b in zip(rows, rows[1:]):
        if b[0] <= t0:
            continue
        for i in range(n):
            ya, yb = a[2 * i + 1] - level, b[2 * i + 1] - level
            if (ya < 0) != (yb < 0) and yb != ya:
                t = a[0] + (b[0] - a[0]) * ya / (ya - yb)
                if t > t0:
                    out[i].append(t)
    return out


def _window_mean(path: Path, t0: float, t1: float) -> tuple[float, float] | None:
    """Time averages of the waveforms of a wrdata file (t, y1, t, y2 columns) over [t0, t1]."""
    rows = _wrdata(path)
    if rows is None:
        return None
    out = []
    for col in (1, 3):
        acc = 0.0
        for a, b in zip(rows, rows[1:]):
            lo, hi = max(a[0], t0), min(b[0], t1)
            if hi <= lo or b[0] == a[0]:
                continue
            ya = a[col] + (b[col] - a[col]) * (lo - a[0]) / (b[0] - a[0])
            yb = a[col] + (b[col] - a[col]) * (hi - a[0]) / (b[0] - a[0])
            acc += (ya + yb) / 2 * (hi - lo)
        out.append(acc / (t1 - t0))
    return out[0], out[1]


def chain(d: Design, ext: Extraction, corner: Corner, workdir: Path) -> dict:
    vdd, vm = corner.vdd, corner.vmid
    from .. import cells
    taps = d.meta["taps"]
    tern = d.meta["ternary"]
    fam = cells.get(d.meta["cell"]).family
    T = (20.0 if corner.lib == "tt" else 30.0) * (1 if not tern else 6 if fam == "shifters" else 8)
    # a cell specified for a sub-rail input (level shifters) gets its input at those levels
    lo_f, hi_f = getattr(cells.get(d.meta["cell"]), "in_levels", {}).get("A", (0.0, 1.0))
    lo, hi = lo_f * vdd, hi_f * vdd
    vin_mid = (lo + hi) / 2
    conn = {"IN": "IN", "VDD": "VDD", "VSS": "VSS", "VMID": "VMID"} | {f"TAP{t}": f"TAP{t}" for t in range(1, taps + 1)}
    deck = _deck(corner, ext, conn, f"chain bench {d.name}", power=False)
    half = T / 2
    deck += [f"VIN IN 0 PWL(0 {lo:g} 1n {lo:g} 1.05n {hi:g} {half:g}n {hi:g} {half + 0.05:g}n {lo:g})"]
    deck += [f"CL{t} TAP{t} 0 {PAD_LOAD_PF:g}p" for t in range(1, taps + 1)]
    # the operating point by a pseudo-transient of 10 us straight away: Newton, gmin and source
    # stepping all fail on a long ternary chain and cost minutes before ngspice falls back to it
    deck += [f".tran {5 if not tern else 20 if fam == 'shifters' else 50}p {T:g}n", ".control", "set num_threads=1",
             "optran 0 0 0 100n 10u 0", "run"]
    for e, (edge, td) in enumerate((("RISE", 0.5), ("FALL", half - 0.5))):
        deck.append(f"meas tran tin{e} WHEN v(IN)={vin_mid:g} {edge}=1 TD={td:g}n")
        for t, nd in enumerate(d.meta["tap_nodes"], 1):
            deck.append(f"meas tran tn{e}_{t} WHEN v(xdut.{nd})={vm:g} CROSS=1 TD={td:g}n")
            deck.append(f"meas tran tp{e}_{t} WHEN v(TAP{t})={vm:g} CROSS=1 TD={td:g}n")
    deck += [".endc", ".end", ""]
    vals, _ = run_deck("\n".join(deck), workdir, f"chain_{corner.lib}")
    res = {"corner": corner.name, "vdd": vdd, "per_tap": d.meta["per_tap"], "edges": {}}
    for e, name in ((0, "rise"), (1, "fall")):
        t0 = vals.get(f"tin{e}")
        rows = []
        prev_n = prev_p = t0
        for t in range(1, taps + 1):
            tn, tp = vals.get(f"tn{e}_{t}"), vals.get(f"tp{e}_{t}")
            rows.append({"tap": t,
                         "node_ps": None if tn is None or t0 is None else (tn - t0) * 1e12,
                         "pin_ps": None if tp is None or t0 is None else (tp - t0) * 1e12,
                         "node_step_ps": None if tn is None or prev_n is None else (tn - prev_n) * 1e12,
                         "pin_step_ps": None if tp is None or prev_p is None else (tp - prev_p) * 1e12})
            prev_n, prev_p = tn, tp
        res["edges"][name] = rows
    steps = [r["node_step_ps"] for e in res["edges"].values() for r in e[1:] if r["node_step_ps"] is not None]
    res["tap_delay_ps"] = sum(steps) / len(steps) if steps else None
    res["stage_delay_ps"] = res["tap_delay_ps"] / d.meta["per_tap"] if steps else None
    pin_steps = [r["pin_step_ps"] for e in res["edges"].values() for r in e[1:] if r["pin_step_ps"] is not None]
    res["pin_tap_delay_ps"] = sum(pin_steps) / len(pin_steps) if pin_steps else None
    res["ok"] = chain_ok(res["edges"], half)
    return res


EDGE_GAP_NS = 1.5   # the rise must leave the last tap this long before IN falls


def chain_ok(edges: dict, half_ns: float) -> bool:
    """Every node and pin crossed, in order along the chain, and the rising edge through the whole
    chain EDGE_GAP_NS before IN falls (else a fall "crossing" is the rise still travelling)."""
    keys = ("node_ps", "pin_ps", "node_step_ps", "pin_step_ps")
    if not all(r[k] is not None and r[k] > 0 for e in edges.values() for r in e for k in keys):
        return False
    rise_end = max(r[k] for r in edges["rise"] for k in ("node_ps", "pin_ps"))
    return rise_end < (half_ns - EDGE_GAP_NS) * 1e3


def _lvl(v: str, vdd: float, tern: bool) -> float:
    return {"T": 0.0, "0": vdd / 2, "1": vdd}[v] if tern else {"0": 0.0, "1": vdd}[v]


def cell_function(cell: str) -> tuple[list[str], dict[str, str], bool]:
    """Input values of an array cell's A, and its output for each (Verilog model), with any
    enable pins at their enabling value and B tied to A."""
    from .. import cells
    c = cells.get(cell)
    tern = "A" in c.ternary_pins
    vals = ["T", "0", "1"] if tern else ["0", "1"]
    ins = [p for p, dd in c.bench_pins.items() if dd == "input"]
    vecs = []
    for v in vals:
        vec = {p: ("1" if p == "EN" else "0") for p in ins}
        vec["A"] = v
        if "B" in ins:
            vec["B"] = v
        vecs.append(vec)
    outs = model.evaluate(c, vecs)
    return vals, {v: o["Y"] for v, o in zip(vals, outs)}, tern


def array_vectors(d: Design) -> list[dict]:
    """Every address and every input value on the selected cell's bus line, with the other
    line at a value whose output differs (so that a wrong select shows), and the expected OUT
    (the cell's Verilog model)."""
    vals, f, tern = cell_function(d.meta["cell"])
    rows = []
    for r in range(d.meta["rows"]):
        for k in range(d.meta["cols"]):
            mine = "INA" if (r + k) % 2 == 0 else "INB"
            for v in vals:
                other = next((u for u in vals if f[u] != f[v]), v)
                ina, inb = (v, other) if mine == "INA" else (other, v)
                rows.append({"row": r, "col": k, "line": mine, "INA": ina, "INB": inb, "in": v, "expect": f[v]})
    return rows


def array_dc_ok(vecs: list[dict], volts: list[float | None], vdd: float, tern: bool) -> bool:
    """OUT of every vector decoded through the windows of bench/levels.py equals the model's
    value (each vector gets its volts, got and ok); a vector without a measured level fails."""
    for v, volt in zip(vecs, volts, strict=True):
        v["volts"] = volt
        v["got"] = None if volt is None else (levels.ternary(volt, vdd) if tern else levels.binary(volt, vdd))
        v["ok"] = v["got"] == v["expect"]
    return all(v["ok"] for v in vecs)


def dc_level(pts: list[tuple[float, float]], k: int) -> float | None:
    """OUT of vector k from the DC sweep's (SEL, OUT) points: ngspice widens the DC step where it
    converges easily, so the swept point nearest to k inside the flat region (every point there
    has vector k's inputs); None when the sweep has no point there."""
    near = [p for p in pts if abs(p[0] - k) <= DC_HOLD + 1e-9]
    return min(near, key=lambda p: abs(p[0] - k))[1] if near else None


def select_delay(steps: list[dict]) -> float | None:
    """The array's select delay: the slower of the row and the column step (None unless both
    were measured)."""
    ds = [x["delay_ns"] for x in steps if x["delay_ns"] is not None]
    return max(ds) if len(ds) == 2 else None


def array(d: Design, ext: Extraction, corner: Corner, workdir: Path) -> dict:
    vdd, vm = corner.vdd, corner.vmid
    tern = d.meta["ternary"]
    rb, cb = d.meta["row_bits"], d.meta["col_bits"]
    vecs = array_vectors(d)
    conn = {"INA": "INA", "INB": "INB", "OUT": "OUT", "VDD": "VDD", "VSS": "VSS", "VMID": "VMID"} | \
        {f"RA{b}": f"RA{b}" for b in range(rb)} | {f"CA{b}": f"CA{b}" for b in range(cb)}
    # DC: every address and input value (what a bench reads with a voltmeter on OUT). One .op
    # per vector from scratch takes minutes each on a 4x8 ternary array; instead one DC sweep of
    # a selector SEL walks through the vectors (every source a pwl() of SEL, held flat around
    # each integer and ramped in between), so that each operating point starts from the last.
    src = {f"RA{b}": [vdd if (v["row"] >> b) & 1 else 0.0 for v in vecs] for b in range(rb)}
    src |= {f"CA{b}": [vdd if (v["col"] >> b) & 1 else 0.0 for v in vecs] for b in range(cb)}
    src |= {p: [_lvl(v[p], vdd, tern) for v in vecs] for p in ("INA", "INB")}
    deck = _deck(corner, ext, conn, f"array DC bench {d.name}", power=False)
    deck.append("VSEL SEL 0 0")
    for node, levels_ in src.items():
        pts = []
        for k, x in enumerate(levels_):
            pts += [k - DC_HOLD if k else -1, x, k + DC_HOLD, x]
        deck.append(f"B{node} {node} 0 V=pwl(v(SEL), {', '.join(f'{p:g}' for p in pts)})")
    deck += [f"CLOAD OUT 0 {PAD_LOAD_PF:g}p", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"dc VSEL 0 {len(vecs) - 1} {DC_STEP:g}", f"wrdata array_dc_{corner.lib}.data v(SEL) v(OUT)",
             ".endc", ".end", ""]
    run_deck("\n".join(deck), workdir, f"array_dc_{corner.lib}", spiceinit=SPICEINIT)
    pts_ = [(r[0], r[-1]) for r in read_wrdata(Path(workdir).resolve() / f"array_dc_{corner.lib}.data")]
    ok = array_dc_ok(vecs, [dc_level(pts_, k) for k in range(len(vecs))], vdd, tern)
    # transient: a row step (0,0) -> (R-1,0) and a column step (R-1,0) -> (R-1,C-1); the two
    # cells of each step sit on different bus lines, driven to values with different outputs
    cvals, f, _ = cell_function(d.meta["cell"])
    a_v = cvals[0]
    b_v = next((u for u in cvals if f[u] != f[a_v]), cvals[-1])
    T = 1500.0 if corner.lib == "tt" else 2400.0
    t1, t2 = T / 3, 2 * T / 3
    rl, cl = d.meta["rows"] - 1, d.meta["cols"] - 1

    def steps(bit_hi_1: int, bit_hi_2: int, b: int) -> str:
        v1 = vdd if (bit_hi_1 >> b) & 1 else 0
        v2 = vdd if (bit_hi_2 >> b) & 1 else 0
        return f"PWL(0 0 {t1:g}n 0 {t1 + 0.05:g}n {v1:g} {t2:g}n {v1:g} {t2 + 0.05:g}n {v2:g})"
    deck = _deck(corner, ext, conn, f"array select bench {d.name}", power=False)
    deck += [f"VINA INA 0 {_lvl(a_v, vdd, tern):g}", f"VINB INB 0 {_lvl(b_v, vdd, tern):g}"]
    deck += [f"VRA{b} RA{b} 0 {steps(rl, rl, b)}" for b in range(rb)]
    deck += [f"VCA{b} CA{b} 0 {steps(0, cl, b)}" for b in range(cb)]
    # expected OUT levels: (0,0) on INA, (R-1,0) on INB when R-1 is odd, (R-1,C-1) on INA
    lv = {"INA": f[a_v], "INB": f[b_v]}
    line = lambda r, c: "INA" if (r + c) % 2 == 0 else "INB"  # noqa: E731
    o0, o1, o2 = (_lvl(lv[line(r, c)], vdd, tern) for r, c in ((0, 0), (rl, 0), (rl, cl)))
    deck += [f"CLOAD OUT 0 {PAD_LOAD_PF:g}p", f".tran 1n {T:g}n", ".control", "set num_threads=1", "run",
             f"meas tran v0 FIND v(OUT) AT={t1 - 1:g}n", f"meas tran v1 FIND v(OUT) AT={t2 - 1:g}n",
             f"meas tran v2 FIND v(OUT) AT={T - 1:g}n",
             f"meas tran d1 WHEN v(OUT)={(o0 + o1) / 2:g} CROSS=1 TD={t1:g}n",
             f"meas tran d2 WHEN v(OUT)={(o1 + o2) / 2:g} CROSS=1 TD={t2:g}n",
             f"meas tran s1 WHEN v(OUT)={o1 + 0.1 * (o0 - o1):g} CROSS=1 TD={t1:g}n",
             f"meas tran s2 WHEN v(OUT)={o2 + 0.1 * (o1 - o2):g} CROSS=1 TD={t2:g}n",
             ".endc", ".end", ""]
    v2, _ = run_deck("\n".join(deck), workdir, f"array_sel_{corner.lib}", spiceinit=SPICEINIT)
    sel = {"bus": {"INA": a_v, "INB": b_v}, "steps": []}
    for name, (t0, dk, sk, frm, to) in {"row": (t1, "d1", "s1", (0, 0), (rl, 0)),
                                        "column": (t2, "d2", "s2", (rl, 0), (rl, cl))}.items():
        d50 = v2.get(dk)
        s90 = v2.get(sk)
        sel["steps"].append({"step": name, "from": frm, "to": to,
                             "delay_ns": None if d50 is None else d50 * 1e9 - t0 - 0.025,
                             "settle_ns": None if s90 is None else s90 * 1e9 - t0 - 0.025})
    sel["levels"] = [v2.get("v0"), v2.get("v1"), v2.get("v2")]
    sel["delay_ns"] = select_delay(sel["steps"])
    return {"corner": corner.name, "vdd": vdd, "vectors": vecs, "ok": ok and sel["delay_ns"] is not None,
            "dc_ok": ok, "select": sel}


def readout(ext: Extraction, corner: Corner, workdir: Path) -> dict:
    """The pad driver alone: 10-90 % edges into the pad load and the bandwidth they allow."""
    vdd, vm = corner.vdd, corner.vmid
    P = 400.0
    conn = {"IN": "IN", "OUT": "OUT", "VDD": "VDD", "VSS": "VSS", "VMID": "VMID"}
    deck = _deck(corner, ext, conn, "readout (pad driver) bench")
    deck += [f"VIN IN 0 PULSE(0 {vdd:g} 5n 0.05n 0.05n {P / 2 - 0.05:g}n {P:g}n)",
             f"CLOAD OUT 0 {PAD_LOAD_PF:g}p", f".tran 50p {P + 10:g}n", ".control", "set num_threads=1", "run",
             f"meas tran tr TRIG v(OUT) VAL={0.1 * vdd:g} RISE=1 TARG v(OUT) VAL={0.9 * vdd:g} RISE=1",
             f"meas tran tf TRIG v(OUT) VAL={0.9 * vdd:g} FALL=1 TARG v(OUT) VAL={0.1 * vdd:g} FALL=1",
             f"meas tran tpd1 TRIG v(IN) VAL={vm:g} RISE=1 TARG v(OUT) VAL={vm:g} CROSS=1",
             f"meas tran tpd2 TRIG v(IN) VAL={vm:g} FALL=1 TARG v(OUT) VAL={vm:g} CROSS=2",
             ".endc", ".end", ""]
    vals, _ = run_deck("\n".join(deck), workdir, f"readout_{corner.lib}")
    return {"corner": corner.name, "load_pF": PAD_LOAD_PF} | readout_figures(vals)


def readout_figures(vals: dict[str, float]) -> dict:
    """The pad driver's figures from its measurements (s): 10-90 % rise and fall times, the IN
    to OUT delay as the slower of the two edges (None unless both were measured), and the
    bandwidth 1 / (4 x the slower 10-90 % edge) when both edges were measured."""
    tr, tf = vals.get("tr"), vals.get("tf")
    tpd = [vals.get("tpd1"), vals.get("tpd2")]
    res = {"t_rise_ns": tr and tr * 1e9, "t_fall_ns": tf and tf * 1e9,
           "t_pd_ns": None if None in tpd else max(tpd) * 1e9}
    if tr and tf:
        res["f_max_MHz"] = 1e3 / (4 * max(tr, tf) * 1e9)
    return res
