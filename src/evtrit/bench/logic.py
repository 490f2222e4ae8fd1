"""Truth benches on the extracted netlist (with parasitics): every input value is driven in
turn, the outputs are sampled at the end of each step, decoded through the windows of
levels.py, and compared with the cell's Verilog model (run in Icarus by model.py).

Cells without logic get a stated DC test instead:
- tie cells: output under a 10 Mohm load to the opposite supply (tiemid: to VSS) decodes to the
  model's value; tiemid's output also stays within STATE0_MV of VMID;
- decap: DC leakage from VDD below 10 nA at tt (1 uA at ss), and some capacitance between VDD
  and VSS (above 1 fF; AC, 1 MHz, reported);
- fill and taps: no conduction between VDD, VSS and VMID (below 1 pA each).
An output the model leaves floating (z, the transmission gate when off) is pulled to VMID by
50 kohm in the bench and reads z when it stays within 0.1 VDD of VMID.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from ..cells import CellDef
from ..verify.extract import Extraction
from ..verify.spice import Corner, header, instance, run_deck, supplies
from . import levels, model

LOAD_FF = 10.0


@dataclass
class SimResult:
    cell: str
    corner: str
    ok: bool
    detail: str
    rows: list = field(default_factory=list)
    values: dict = field(default_factory=dict)


def _drive(c: CellDef, pin: str, val: str, vdd: float) -> float:
    if pin in c.ternary_pins:
        return {"T": 0.0, "0": vdd / 2, "1": vdd}[val]
    return c.rail_fraction(pin, val) * vdd   # levels.level_volts, as a fraction of VDD


def _decode(c: CellDef, pin: str, v: float, vdd: float) -> str:
    return levels.ternary(v, vdd) if pin in c.ternary_pins else levels.binary(v, vdd)


def truth(c: CellDef, ext: Extraction, corner: Corner, workdir: Path, step_ns: float | None = None) -> SimResult:
    vecs = model.vectors(c)
    expect = model.evaluate(c, vecs)
    ins = [p for p, d in c.bench_pins.items() if d == "input"]
    outs = [p for p, d in c.bench_pins.items() if d == "output"]
    step = step_ns or (4.0 if corner.lib == "ss" else 2.0)
    edge = 0.1
    vdd = corner.vdd
    deck = [f"* truth bench {c.name} at {corner.name}", header(corner), f".include {ext.pex_spice}",
            supplies(corner)]
    conn = {"VDD": "VDD", "VSS": "VSS", "VMID": "VMID"}
    for p in ins:
        pts = []
        for k, v in enumerate(vecs):
            t0 = k * step
            lvl = _drive(c, p, v[p], vdd)
            pts.append(f"{t0 + (edge if k else 0):.4f}n {lvl:.4f}")
            pts.append(f"{t0 + step:.4f}n {lvl:.4f}")
        deck.append(f"V{p} {p} 0 PWL({' '.join(pts)})")
        conn[p] = p
    for p in outs:
        deck.append(f"C{p} {p} 0 {LOAD_FF}f")
        if any(e.get(p) == "z" for e in expect):
            # an output that the model lets float is pulled to VMID by 50 kohm: floating decodes to z
            deck.append(f"RZ{p} {p} VMID 50k")
        conn[p] = p
    deck.append(instance("DUT", c.name, ext.ports, conn))
    tstop = len(vecs) * step
    deck.append(f".tran 5p {tstop:.4f}n")
    deck.append(".control\nrun")
    for k in range(len(vecs)):
        for p in outs:
            deck.append(f"meas tran s{k}_{p.lower()} FIND v({p}) AT={(k + 1) * step - 0.05:.4f}n")
    deck.append(".endc\n.end\n")
    vals, _ = run_deck("\n".join(deck), workdir, f"truth_{corner.lib}")
    return judge_truth(c, corner, vecs, expect, vals)


def judge_truth(c: CellDef, corner: Corner, vecs: list[dict], expect: list[dict], vals: dict[str, float]) -> SimResult:
    """The truth bench's verdict from its samples (vals: s<k>_<pin> in volts): each input value's
    outputs decoded and compared with the model; the cell passes only when every one matches."""
    outs = [p for p, d in c.bench_pins.items() if d == "output"]
    vdd = corner.vdd
    rows, ok = [], True
    for k, (v, e) in enumerate(zip(vecs, expect)):
        got = {}
        for p in outs:
            key = f"s{k}_{p.lower()}"
            if key not in vals:
                raise RuntimeError(f"{c.name}: measurement {key} missing at {corner.name}")
            got[p] = _decode(c, p, vals[key], vdd)
            if e.get(p) == "z" and abs(vals[key] - vdd / 2) <= levels.TERN_MID * vdd:
                got[p] = "z"
        good = got == e
        ok &= good
        rows.append({"in": v, "expect": e, "got": got, "volts": {p: vals[f"s{k}_{p.lower()}"] for p in outs},
                     "ok": good})
    bad = [r for r in rows if not r["ok"]]
    detail = (f"{len(rows)}/{len(rows)} input values match the Verilog model" if ok else
              f"{len(bad)} of {len(rows)} input values differ from the model, e.g. {bad[0]}")
    return SimResult(c.name, corner.name, ok, detail, rows)


# the stated DC tests of the cells without logic (module docstring)
DECAP_LEAK_A = {"tt": 10e-9}      # other corners: DECAP_LEAK_OTHER_A
DECAP_LEAK_OTHER_A = 1e-6
DECAP_MIN_F = 1e-15
NO_CONDUCTION_A = 1e-12


def decap_ok(leak_a: float, cap_f: float, lib: str) -> bool:
    """Leakage from VDD below the corner's limit and some capacitance between VDD and VSS."""
    return leak_a < DECAP_LEAK_A.get(lib, DECAP_LEAK_OTHER_A) and cap_f > DECAP_MIN_F


def no_conduction(currents: dict[str, float]) -> bool:
    """Fill and taps: every supply current below NO_CONDUCTION_A (a missing value fails)."""
    return all(v < NO_CONDUCTION_A for v in currents.values())


def static(c: CellDef, ext: Extraction, corner: Corner, workdir: Path) -> SimResult:
    vdd = corner.vdd
    deck = [f"* static bench {c.name} at {corner.name}", header(corner), f".include {ext.pex_spice}",
            supplies(corner)]
    conn = {"VDD": "VDD", "VSS": "VSS", "VMID": "VMID"}
    if c.bench == "tie":
        out = next(iter(c.pins))
        exp = model.evaluate(c, [{}])[0][out]
        to = {"1": "VSS", "0": "VSS", "T": "VDD"}[exp] if out in c.ternary_pins else {"1": "VSS", "0": "VDD"}[exp]
        deck.append(f"RLOAD {out} {to} 10Meg")
        conn[out] = out
        deck.append(instance("DUT", c.name, ext.ports, conn))
        deck.append(".control\nop\nprint v(" + out + ")\n.endc\n.end\n")
        vals, log = run_deck("\n".join(deck), workdir, f"static_{corner.lib}")
        key = f"v({out.lower()})"
        v = vals.get(key)
        if v is None:
            raise RuntimeError(f"{c.name}: no operating point value for {out}")
        got = _decode(c, out, v, vdd)
        ok = got == exp
        detail = f"{out} = {v:.4f} V under 10 Mohm to {to}: decodes to {got}, model says {exp}"
        if out in c.ternary_pins and exp == "0":
            dv = abs(v - vdd / 2) * 1000
            ok &= levels.state0_ok([v], vdd / 2)
            detail += f"; {dv:.2f} mV from VMID (mark {levels.STATE0_MV} mV)"
        return SimResult(c.name, corner.name, ok, detail, values={"v": v})
    deck.append(instance("DUT", c.name, ext.ports, conn))
    if c.bench == "decap":
        # the AC source rides on VDD: the DC supply gets an AC part
        deck = [d.replace(f"VVDD VDD 0 {vdd:g}\n", f"VVDD VDD 0 DC {vdd:g} AC 1\n") for d in deck]
        deck.append(".control\nop\nprint i(VVDD)\nac lin 1 1e6 1e6\n"
                    "let cap = imag(i(VVDD))/(2*3.14159265*1e6)\nprint cap\n.endc\n.end\n")
        vals, log = run_deck("\n".join(deck), workdir, f"static_{corner.lib}")
        ileak = abs(vals.get("i(vvdd)", math.nan))
        cap = abs(vals.get("cap", math.nan))
        ok = decap_ok(ileak, cap, corner.lib)
        return SimResult(c.name, corner.name, ok,
                         f"leakage {ileak * 1e9:.3f} nA from VDD, {cap * 1e15:.2f} fF between VDD and VSS",
                         values={"leak_A": ileak, "cap_F": cap})
    deck.append(".control\nop\nprint i(VVDD) i(VVSS) i(VVMID)\n.endc\n.end\n")
    vals, log = run_deck("\n".join(deck), workdir, f"static_{corner.lib}")
    cur = {k: abs(vals.get(f"i(v{k})", math.nan)) for k in ("vdd", "vss", "vmid")}
    ok = no_conduction(cur)
    return SimResult(c.name, corner.name, ok, "supply currents " + ", ".join(
        f"{k.upper()} {v:.2e} A" for k, v in cur.items()) + " (no conduction: all < 1 pA)", values=cur)
