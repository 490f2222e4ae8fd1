"""The ternary bench (`evtrit sim`): one ngspice session per corner on the Magic-extracted
netlist with parasitics, measuring

* the DC transfer curve and the ternary DC window (noise margins, definitions below);
* the output level in state 0 against VMID;
* timing arcs between all pairs of input levels at 15 fF, and the mid-band (0.65-1.15 V at 1.8 V,
  scaled with VDD) crossing time of the output's 1 -> T transition, linearly interpolated on a
  2 ps maximum time step;
* static power in every input state, counting every supply (VDD and VMID, each |V * I|), with
  `.option method=gear reltol=1e-4 gmin=1e-15`;
* for shifters the output swing from the sub-rail input, for the clamp its isolated value.

Noise margins (stated once, used everywhere). The swept input runs over its own range (VSS..VDD,
or a shifter's sub-rail range) up and down; each state's margin is the least of the two sweeps'
(the sub-rail cells have hysteresis: the up sweep sets the upper switching point, the down sweep
the lower one), and the clamp's follow error the greater.
* three-plateau cells (the model maps 0 to 0: sti, sti_subrail): from the unity-gain points
  (|dVout/dVin| = 1) VIL1 < VIH1 (output leaves +1 for 0) and VIL2 < VIH2 (0 for T), and the
  cell's own plateaus VOH (input T), VOM (input 0), VOL (input +1), as for a chain of equal cells:
  NM_T = VIL1 - VOL, NM_0 = min(VIL2 - VOM, VOM - VIH1), NM_+1 = VOH - VIH2.
* two-level cells (nti, pti, shifters): from the outer unity-gain points VIL < VIH and each input
  state's ideal level v (T = VSS, 0 = VMID, +1 = VDD; a shifter's 0 and 1 at its input rails):
  NM = VIL - v for a state that reads low, v - VIH for one that reads high.
* the clamp (a pass gate while EN = 0) has no plateaus: Y must follow A over VSS..VDD within
  FULL_SWING_MV; its noise margin is that of the cell it feeds.
The pass mark is NM >= levels.NM_MARK (10 %) of VDD for every state.
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from ..cells import CellDef
from ..verify.extract import Extraction
from ..verify.spice import Corner, header, instance, read_wrdata, run_deck, supplies
from . import levels, model
from .levels import level_volts
from .logic import SimResult, truth

LOAD_FF = 15.0
RAMP_PS = 60                     # input ramps of the timing bench
MIDBAND_V = (0.65, 1.15)         # the mid-band at VDD 1.8 V, scaled with VDD at other corners
# the paper's sub-rail STI after extraction, tt (Q27-Trilith paper, Post-Layout RC PEX and Ring
# Oscillator Dynamics): reported beside ours, not gated (spec, Pass marks)
PAPER = {"midband_ps": 69.7, "p0_nW": 14.57}


@dataclass
class Curve:
    vin: list[float]
    vout: list[float]

    def at(self, x: float) -> float:
        v, o = self.vin, self.vout
        for k in range(1, len(v)):
            if v[k] >= x:
                t = (x - v[k - 1]) / (v[k] - v[k - 1])
                return o[k - 1] + t * (o[k] - o[k - 1])
        return o[-1]

    def unity_gain(self) -> list[float]:
        """Inputs where |slope| crosses 1 (sorted), from a lightly smoothed numeric derivative."""
        v, o = self.vin, self.vout
        slope = []
        for k in range(1, len(v) - 1):
            slope.append(((o[k + 1] - o[k - 1]) / (v[k + 1] - v[k - 1]), v[k]))
        pts = []
        for (s0, x0), (s1, x1) in zip(slope, slope[1:]):
            a0, a1 = abs(s0) - 1, abs(s1) - 1
            if a0 == 0:
                pts.append(x0)
            elif a0 * a1 < 0:
                pts.append(x0 + (x1 - x0) * (-a0) / (a1 - a0))
        return pts


def _swept(c: CellDef) -> tuple[str, str]:
    """The input swept by the DC and timing benches (the first ternary input, else the first
    input that is not the complement of another) and the first output."""
    ins = [p for p, d in c.bench_pins.items() if d == "input" and p not in c.complement]
    out = next(p for p, d in c.bench_pins.items() if d == "output")
    return next((p for p in ins if p in c.ternary_pins), ins[0]), out


def _sources(c: CellDef, cor: Corner, inp: str, wave: str) -> str:
    """Sources of every input: the swept one gets ``wave``; a complement follows it (as
    lo + hi - v); the others sit at their pass level."""
    lines = [f"V{inp} {inp} 0 {wave}"]
    for p, d in c.bench_pins.items():
        if d != "input" or p == inp:
            continue
        if c.complement.get(p) == inp:
            lv = level_volts(c, p, cor)
            lines.append(f"B{p} {p} 0 V = {lv['0'] + lv['1']:.4f} - V({inp})")
        else:
            lines.append(f"V{p} {p} 0 {level_volts(c, p, cor)[c.pass_levels.get(p, '0')]:.4f}")
    return "".join(x + "\n" for x in lines)


def dc_kind(c: CellDef) -> str:
    """'sti' (three plateaus: the model maps a ternary 0 to 0), 'pass' (the clamp: Y follows A
    while passing) or 'two' (two output levels: NTI, PTI, shifters)."""
    if c.bench == "clamp":
        return "pass"
    inp, out = _swept(c)
    if inp in c.ternary_pins and out in c.ternary_pins:
        ins = [p for p, d in c.bench_pins.items() if d == "input"]
        vec = {p: c.pass_levels.get(p, "0") for p in ins}
        vec[inp] = "0"
        if model.evaluate(c, [vec])[0][out] == "0":
            return "sti"
    return "two"


def dc_window(c: CellDef, ex: Extraction, cor: Corner, wd: Path) -> dict:
    """Transfer curve of the swept input to the output over the input's own range, swept up and
    down; the window of the two sweeps (``window``)."""
    inp, out = _swept(c)
    lv = level_volts(c, inp, cor)
    lo, hi = min(lv.values()), max(lv.values())
    f = (wd / f"dc_{cor.lib}.txt").resolve()
    conn = {p: p for p in c.bench_pins} | {"VDD": "VDD", "VSS": "VSS", "VMID": "VMID"}
    deck = (f"* DC transfer {c.name} {inp}->{out} at {cor.name}\n" + header(cor) + f".include {ex.pex_spice}\n"
            + supplies(cor) + _sources(c, cor, inp, "0") + instance("DUT", c.name, ex.ports, conn)
            + f".control\ndc V{inp} {lo:.4f} {hi:.4f} 0.001\nwrdata {f} v({out})\n"
            + f"dc V{inp} {hi:.4f} {lo:.4f} -0.001\nwrdata {f}.down v({out})\n.endc\n.end\n")
    run_deck(deck, wd, f"dc_{cor.lib}")
    return window(c, cor, {"up": read_curve(f), "down": read_curve(Path(str(f) + ".down"))})


def read_curve(path: Path) -> Curve:
    """A transfer curve, its points sorted by input, from two columns (input, output): an ngspice
    ``wrdata`` file, or a CSV file (a header line, then ``input,output`` in volts)."""
    rows = sorted((r[0], r[1]) for r in read_wrdata(path, sep=","))
    return Curve([r[0] for r in rows], [r[1] for r in rows])


def window(c: CellDef, cor: Corner, sweeps: dict[str, Curve]) -> dict:
    """The DC window of the swept input from its sweeps (up and down): every state's noise margin
    is the least over the sweeps (with hysteresis one sweep sets VIH, the other VIL), ``nm_sweep``
    names the sweep it came from and ``sweep`` the one of the least margin of all; the clamp's
    follow error is the greatest over the sweeps. Each sweep's own figures are under ``sweeps``."""
    inp, out = _swept(c)
    lv = level_volts(c, inp, cor)
    kind = dc_kind(c)
    res = {"input": inp, "output": out, "kind": kind, "range_V": (min(lv.values()), max(lv.values()))}
    per = {}
    for tag, cur in sweeps.items():
        per[tag] = _margins(c, kind, cur, lv, cor.vdd)
        per[tag]["curve"] = [(round(a, 4), round(b, 5)) for a, b in zip(cur.vin[::20], cur.vout[::20])]
    res["sweeps"] = per
    if kind == "pass":      # the greatest follow error of the sweeps
        res["sweep"] = max(per, key=lambda t: per[t]["max_follow_error_V"])
        res["max_follow_error_V"] = per[res["sweep"]]["max_follow_error_V"]
        res["nm"] = {}
    else:                   # each state's least margin of the sweeps
        states = per[next(iter(per))]["nm"]
        res["nm_sweep"] = {k: min(per, key=lambda t: per[t]["nm"][k]) for k in states}
        res["nm"] = {k: per[t]["nm"][k] for k, t in res["nm_sweep"].items()}
        res["sweep"] = res["nm_sweep"][min(res["nm"], key=res["nm"].get)]
    res["nm_frac"] = {k: v / cor.vdd for k, v in res["nm"].items()}
    return res


def _margins(c: CellDef, kind: str, cur: Curve, lv: dict, vdd: float) -> dict:
    ug = cur.unity_gain()
    res = {"unity_gain_V": [round(x, 4) for x in ug]}
    if kind == "pass":
        # a pass gate has no plateaus: Y must follow A over the whole range
        err = max(abs(o - v) for v, o in zip(cur.vin, cur.vout))
        res.update(max_follow_error_V=err, nm={})
        return res
    if kind == "sti":
        voh, vom, vol = cur.at(lv["T"]), cur.at(lv["0"]), cur.at(lv["1"])
        res.update(VOH=voh, VOM=vom, VOL=vol)
        if len(ug) < 4:
            res["nm"] = {"T": 0.0, "0": 0.0, "1": 0.0}
            res["note"] = f"{len(ug)} unity-gain points; a ternary inverter has 4"
        else:
            vil1, vih1, vil2, vih2 = ug[0], ug[1], ug[-2], ug[-1]
            res["nm"] = {"T": vil1 - vol, "0": min(vil2 - vom, vom - vih1), "1": voh - vih2}
            res.update(VIL1=vil1, VIH1=vih1, VIL2=vil2, VIH2=vih2)
        return res
    if len(ug) < 2:
        res["nm"] = {k: 0.0 for k in lv}
        res["note"] = f"{len(ug)} unity-gain points"
        return res
    vil, vih = ug[0], ug[-1]
    res.update(VIL=vil, VIH=vih, out_lo=min(cur.vout), out_hi=max(cur.vout))
    res["nm"] = {k: (vil - v) if v < (vil + vih) / 2 else (v - vih) for k, v in lv.items()}
    return res


def static_power(c: CellDef, ex: Extraction, cor: Corner, wd: Path) -> dict:
    """Supply power in each input state (DC operating points), |V*I| of VDD plus |V*I| of VMID."""
    inp, out = _swept(c)
    conn = {p: p for p in c.bench_pins} | {"VDD": "VDD", "VSS": "VSS", "VMID": "VMID"}
    ctl = []
    for s_, v in level_volts(c, inp, cor).items():
        ctl += [f"alter V{inp} dc = {v:.4f}", "op",
                f"let p_s{s_} = {cor.vdd:g}*abs(i(VVDD)) + {cor.vmid:g}*abs(i(VVMID))", f"print p_s{s_}"]
    deck = (f"* static power {c.name} at {cor.name}\n" + header(cor) + f".include {ex.pex_spice}\n" + supplies(cor)
            + _sources(c, cor, inp, "0") + instance("DUT", c.name, ex.ports, conn)
            + ".control\n" + "\n".join(ctl) + "\n.endc\n.end\n")
    vals, _ = run_deck(deck, wd, f"power_{cor.lib}")
    return {f"s{s_}": vals.get(f"p_s{s_}".lower(), math.nan) for s_ in level_volts(c, inp, cor)}


def timing(c: CellDef, ex: Extraction, cor: Corner, wd: Path) -> dict:
    """Input steps between every ordered pair of levels (RAMP_PS ramps) with LOAD_FF on the output;
    t_pd between the 50 % points of the input and output transitions; mid-band time of the
    output's 1 -> T transition."""
    inp, out = _swept(c)
    lv = level_volts(c, inp, cor)
    vdd = cor.vdd
    seq = [(a, b) for a in lv for b in lv if a != b]
    step = 20.0 if cor.lib == "ss" else 10.0
    pts, t = [f"0 {lv[seq[0][0]]:.4f}"], 0.0
    cur = seq[0][0]
    events = []
    for a, b in seq:
        if cur != a:
            t += step
            pts += [f"{t:.4f}n {lv[cur]:.4f}", f"{t + RAMP_PS / 1000:.4f}n {lv[a]:.4f}"]
            cur = a
        t += step
        pts += [f"{t:.4f}n {lv[cur]:.4f}", f"{t + RAMP_PS / 1000:.4f}n {lv[b]:.4f}"]
        events.append((a, b, t))
        cur = b
    t += step
    conn = {p: p for p in c.bench_pins} | {"VDD": "VDD", "VSS": "VSS", "VMID": "VMID"}
    f = (wd / f"tran_{cor.lib}.txt").resolve()
    deck = (f"* timing {c.name} at {cor.name}\n" + header(cor) + f".include {ex.pex_spice}\n" + supplies(cor)
            + f"C{out} {out} 0 {LOAD_FF}f\n" + _sources(c, cor, inp, f"PWL({' '.join(pts)})")
            + instance("DUT", c.name, ex.ports, conn)
            + f".control\ntran 1p {t:.4f}n 0 2p\nwrdata {f} v({inp}) v({out})\n.endc\n.end\n")
    run_deck(deck, wd, f"tran_{cor.lib}")
    rows = read_wrdata(f)
    tt = [r[0] for r in rows]
    vi = [r[1] for r in rows]
    vo = [r[3] for r in rows]
    arcs = []
    midband = None
    lo_b, hi_b = MIDBAND_V[0] / 1.8 * vdd, MIDBAND_V[1] / 1.8 * vdd
    for a, b, t0 in events:
        t0s, t1s = t0 * 1e-9, (t0 + step) * 1e-9
        k0 = next(i for i, x in enumerate(tt) if x >= t0s - 1e-12)
        k1 = next((i for i, x in enumerate(tt) if x >= t1s - 0.1e-9), len(tt) - 1)
        o0, o1 = vo[max(k0 - 1, 0)], vo[k1]
        tin = _cross(tt, vi, (lv[a] + lv[b]) / 2, k0, k1)
        tout = _cross(tt, vo, (o0 + o1) / 2, k0, k1) if abs(o1 - o0) > 0.05 * vdd else None
        arc = {"in": f"{_name(a)}->{_name(b)}", "out_from_V": round(o0, 4), "out_to_V": round(o1, 4),
               "tpd_ps": None if tout is None or tin is None else round((tout - tin) * 1e12, 2)}
        if o0 > 0.8 * vdd and o1 < 0.2 * vdd:      # an output 1 -> T transition: mid-band time
            ta, tb = _cross(tt, vo, hi_b, k0, k1), _cross(tt, vo, lo_b, k0, k1)
            if ta is not None and tb is not None:
                arc["midband_ps"] = round((tb - ta) * 1e12, 2)
                if midband is None or (a, b) == ("T", "1"):
                    midband = arc["midband_ps"]
        arcs.append(arc)
    return {"input": inp, "output": out, "load_fF": LOAD_FF, "arcs": arcs, "midband_ps": midband}


def _name(v: str) -> str:
    return {"T": "T", "0": "0", "1": "+1"}[v]


def _cross(t, v, level, k0, k1):
    for k in range(max(k0, 1), k1 + 1):
        a, b = v[k - 1], v[k]
        if (a - level) * (b - level) <= 0 and a != b:
            return t[k - 1] + (t[k] - t[k - 1]) * (level - a) / (b - a)
    return None


def check(c: CellDef, ex: Extraction, cor: Corner, wd: Path, full: bool = False) -> SimResult:
    """The gated marks (used by `evtrit check` and CI) on the extracted netlist: the truth bench
    over every input value and the DC window, judged by ``verdict``. ``full`` adds the timing
    arcs and static power (evtrit sim)."""
    wd.mkdir(parents=True, exist_ok=True)
    tr = truth(c, ex, cor, wd, step_ns=20.0 if cor.lib == "ss" else 10.0)
    r = verdict(c, cor, tr, dc_window(c, ex, cor, wd))
    if full:
        r.values["timing"] = timing(c, ex, cor, wd)
        r.values["power_W"] = static_power(c, ex, cor, wd)
    return r


def verdict(c: CellDef, cor: Corner, tr: SimResult, dc: dict) -> SimResult:
    """The marks of one corner from measured values: every input value decodes as the Verilog
    model says (``tr``); the DC window (every state's noise margin >= NM_MARK of VDD; for the
    clamp, Y following A within FULL_SWING_MV while passing); every output in state 0 within
    STATE0_MV of VMID; shifters at full swing within FULL_SWING_MV of the rails (bench/levels.py)."""
    notes, ok, values = [tr.detail], tr.ok, {"truth": tr.rows, "dc": dc}
    if dc["kind"] == "pass":
        err = dc["max_follow_error_V"] * 1000
        ok &= err <= levels.FULL_SWING_MV
        notes.append(f"passing, Y follows A within {err:.2f} mV over VSS..VDD, the greater of the up and down "
                     f"sweeps ({dc.get('sweep')}) (mark {levels.FULL_SWING_MV} mV)")
    else:
        low = levels.nm_failing(dc["nm_frac"])
        ok &= not low
        src = dc.get("nm_sweep", {})
        notes.append("NM, the least of the up and down sweeps, " + ", ".join(
            f"{k}: {v * 100:.2f}%" + (f" ({src[k]})" if k in src else "") for k, v in dc["nm_frac"].items())
            + (f" (mark {levels.NM_MARK:.0%})" if not low else f" BELOW the {levels.NM_MARK:.0%} mark: {' '.join(low)}"))
    # state 0: every row where the model says 0 on a ternary output, from the truth bench
    s0 = [r["volts"][p] for r in tr.rows for p in r["expect"] if p in c.ternary_pins and r["expect"][p] == "0"]
    if s0:
        values["state0_mV"] = max(abs(v - cor.vmid) for v in s0) * 1000
        ok &= levels.state0_ok(s0, cor.vmid)
        notes.append(f"state 0 within {values['state0_mV']:.3f} mV of VMID (mark {levels.STATE0_MV} mV)")
    if c.bench == "shifter":
        # the worst of each rail: the highest output meant as 0, the lowest meant as 1
        lows = [r["volts"][p] for r in tr.rows for p, e in r["expect"].items() if e == "0"]
        highs = [r["volts"][p] for r in tr.rows for p, e in r["expect"].items() if e == "1"]
        lo, hi = max(lows, default=math.inf), min(highs, default=-math.inf)
        values["swing"] = (lo, hi)
        # spec, Pass marks: full swing from a sub-rail input (a binary input on VSS..VMID or
        # VMID..VDD); a shifter driven from VSS..VDD alone is tested as a buffer
        sub = [p for p, d in c.bench_pins.items() if d == "input" and len(c.levels(p)) == 2
               and c.levels(p) != ("VSS", "VDD")]
        ok &= levels.full_swing_ok(lo, hi, cor.vdd) and bool(sub)
        driven = ", ".join(f"{p} at {'..'.join(c.levels(p))}" for p, d in c.bench_pins.items() if d == "input")
        notes.append(f"output {lo * 1000:.2f} mV .. {hi:.4f} V from {driven}, the highest low and "
                     f"the lowest high (full swing: within {levels.FULL_SWING_MV} mV of the rails)"
                     + ("" if sub else "; NO sub-rail input: every input swings VSS..VDD"))
    return SimResult(c.name, cor.name, ok, "; ".join(notes), values=values)


def report(c: CellDef, results: dict[str, SimResult], bench: str) -> str:
    """Markdown report of `evtrit sim` for one cell."""
    L = [f"# evtrit sim {c.name}", "", bench, "",
         "Decoding windows: " + levels.describe() + ".", "",
         "| corner | marks | NM T | NM 0 | NM +1 | state 0 vs VMID (mV) |", "|---|---|---|---|---|---|"]
    for cor, r in results.items():
        dc = r.values["dc"]
        nm, src = dc["nm_frac"], dc.get("nm_sweep", {})
        s0 = r.values.get("state0_mV")
        L.append(f"| {cor} | {'pass' if r.ok else 'FAIL'} | "
                 + " | ".join(f"{nm[k] * 100:.2f}% ({src.get(k, '-')})" if k in nm else "-" for k in ("T", "0", "1"))
                 + (f" | {s0:.2f} |" if s0 is not None else " | - |"))
    L += ["", "NM = noise margin as a fraction of VDD, each state's the least of the up and down sweeps (the "
          "sweep in brackets; definitions in src/evtrit/bench/ternary.py); mark 10 %.", ""]
    L += ["## Static power (VDD and VMID supplies, |V*I| each, gear, gmin 1e-15)", "",
          "| corner | " + " | ".join(k for k in next(iter(results.values())).values["power_W"]) + " |",
          "|---|" + "---|" * len(next(iter(results.values())).values["power_W"])]
    for cor, r in results.items():
        L.append(f"| {cor} | " + " | ".join(f"{v * 1e9:.2f} nW" for v in r.values["power_W"].values()) + " |")
    L += ["", f"## Timing arcs ({LOAD_FF:g} fF load, {RAMP_PS} ps input ramps, 50 % to 50 %)", "",
          "| corner | input | output from -> to (V) | t_pd (ps) | mid-band (ps) |", "|---|---|---|---|---|"]
    for cor, r in results.items():
        for a in r.values["timing"]["arcs"]:
            L.append(f"| {cor} | {a['in']} | {a['out_from_V']:.3f} -> {a['out_to_V']:.3f} | "
                     f"{a['tpd_ps'] if a['tpd_ps'] is not None else '-'} | {a.get('midband_ps', '-')} |")
    if c.name == "sti_subrail":
        tt = results.get("tt_025C_1v80")
        if tt:
            mb = tt.values["timing"]["midband_ps"]
            p0 = tt.values["power_W"].get("s0")
            L += ["", "## Beside the paper (reported, not gated)", "",
                  "| quantity | paper (PEX, tt) | ours (PEX, tt) |", "|---|---|---|",
                  f"| 1 -> T mid-band crossing, 15 fF | {PAPER['midband_ps']} ps | {mb} ps |",
                  f"| state-0 static power, VDD + VMID | {PAPER['p0_nW']} nW | "
                  + (f"{p0 * 1e9:.2f} nW |" if p0 is not None else "- |")]
    L += ["", "## Notes", ""] + [f"- {cor}: {r.detail}" for cor, r in results.items()]
    return "\n".join(L) + "\n"
