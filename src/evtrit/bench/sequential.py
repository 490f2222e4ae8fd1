"""Sequential bench (clocked cells, e.g. dff_x1) on the extracted netlist with parasitics.

A clocked sequence is driven into the cell and compared, edge by edge, with the cell's Verilog
model run in Icarus on the same sequence:

* CLK: period P (4 ns at tt, 8 ns at ss), low for the first half of each period, so rising
  edges at k P + P/2; the data inputs change at k P (the falling edge, P/2 of setup time).
* Q (each output) is sampled P/2 - 50 ps after edge k, just before edge k + 1, decoded through
  the binary windows of levels.py and compared with the model's value at the same instant.
  Samples where the model says x (before the first edge) are not compared.
* Outputs carry 10 fF. The clock-to-Q delay (CLK 50% rising to Q 50%) of the first edge that
  changes Q is reported.

The data sequence visits every input value with both previous states, so each output both
holds and toggles, for both values.
"""
from __future__ import annotations

import subprocess
import tempfile
from pathlib import Path

from ..cells import CellDef
from ..verify.extract import Extraction
from ..verify.spice import Corner, header, instance, run_deck, supplies
from . import levels
from .logic import LOAD_FF, SimResult
from .model import ModelError

CLOCK_PIN = "CLK"
SEQUENCE = [0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0]   # data bits, one per clock period


def _period(corner: Corner) -> float:
    return 8.0 if corner.lib == "ss" else 4.0


def stimulus(c: CellDef, n: int | None = None) -> list[dict[str, int]]:
    """Data input values per period (every data input gets the sequence, shifted by k)."""
    data = [p for p, d in c.bench_pins.items() if d == "input" and p != CLOCK_PIN]
    seq = SEQUENCE[: n or len(SEQUENCE)]
    return [{p: seq[(k + i) % len(seq)] for i, p in enumerate(data)} for k in range(len(seq))]


def model_samples(c: CellDef, stim: list[dict[str, int]], period: float) -> list[dict[str, str]]:
    """The Verilog model's outputs at every sample instant (just before each next rising edge)."""
    ins = [p for p, d in c.bench_pins.items() if d == "input"]
    outs = [p for p, d in c.bench_pins.items() if d == "output"]
    half = period / 2
    lines = ["`timescale 1ns/1ps", "module tb;"] + [f"  reg {p};" for p in ins] + \
            [f"  wire {p};" for p in outs] + \
            [f"  {c.name} dut ({', '.join(f'.{p}({p})' for p in ins + outs)});", "  initial begin"]
    lines.append(f"    {CLOCK_PIN} = 0;")
    for k, v in enumerate(stim):
        for p, b in v.items():
            lines.append(f"    {p} = 1'b{b};")
        lines.append(f"    #{half:g} {CLOCK_PIN} = 1;")
        lines.append(f"    #{half - 0.05:g} $display(\"EVTRIT {' '.join('%b' for _ in outs)}\""
                     f"{''.join(', ' + o for o in outs)});")
        lines.append(f"    #0.05 {CLOCK_PIN} = 0;")
    lines += ["    $finish;", "  end", "endmodule", ""]
    with tempfile.TemporaryDirectory() as d:
        tb = Path(d) / "tb.v"
        tb.write_text("\n".join(lines))
        exe = Path(d) / "tb.vvp"
        p = subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(tb), str(c.verilog)],
                           capture_output=True, text=True)
        if p.returncode:
            raise ModelError(f"iverilog rejected the model of {c.name}: {p.stderr.strip()}")
        p = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
    rows = [ln.split()[1:] for ln in p.stdout.splitlines() if ln.startswith("EVTRIT")]
    if len(rows) != len(stim):
        raise ModelError(f"model of {c.name} printed {len(rows)} rows for {len(stim)} clock periods")
    return [{o: b.lower() for o, b in zip(outs, r)} for r in rows]


def check(c: CellDef, ext: Extraction, corner: Corner, workdir: Path) -> SimResult:
    ins = [p for p, d in c.bench_pins.items() if d == "input"]
    outs = [p for p, d in c.bench_pins.items() if d == "output"]
    if CLOCK_PIN not in ins:
        raise ValueError(f"{c.name}: a sequential bench needs a {CLOCK_PIN} input")
    P = _period(corner)
    half, edge = P / 2, 0.05
    stim = stimulus(c)
    expect = model_samples(c, stim, P)
    vdd = corner.vdd
    deck = [f"* sequential bench {c.name} at {corner.name}", header(corner), f".include {ext.pex_spice}",
            supplies(corner)]
    conn = {"VDD": "VDD", "VSS": "VSS", "VMID": "VMID"}
    clk = []
    for k in range(len(stim)):
        t0 = k * P
        clk += [f"{t0 + (edge if k else 0):.4f}n 0", f"{t0 + half:.4f}n 0", f"{t0 + half + edge:.4f}n {vdd:g}",
                f"{t0 + P:.4f}n {vdd:g}"]
    deck.append(f"V{CLOCK_PIN} {CLOCK_PIN} 0 PWL({' '.join(clk)})")
    conn[CLOCK_PIN] = CLOCK_PIN
    for p in ins:
        if p == CLOCK_PIN:
            continue
        pts = []
        for k, v in enumerate(stim):
            lvl = vdd * v[p]
            pts += [f"{k * P + (edge if k else 0):.4f}n {lvl:g}", f"{(k + 1) * P:.4f}n {lvl:g}"]
        deck.append(f"V{p} {p} 0 PWL({' '.join(pts)})")
        conn[p] = p
    for p in outs:
        deck.append(f"C{p} {p} 0 {LOAD_FF}f")
        conn[p] = p
    deck.append(instance("DUT", c.name, ext.ports, conn))
    deck.append(f".tran 5p {len(stim) * P:.4f}n")
    deck.append(".control\nrun")
    for k in range(len(stim)):
        for p in outs:
            deck.append(f"meas tran s{k}_{p.lower()} FIND v({p}) AT={(k + 1) * P - 0.05:.4f}n")
    # clock-to-Q of the first edge that changes each output
    for p in outs:
        k = next((k for k in range(1, len(expect)) if expect[k][p] != expect[k - 1][p]), None)
        if k is not None:
            tedge = k * P + half + edge / 2
            deck.append(f"meas tran tcq_{p.lower()} TRIG v({CLOCK_PIN}) VAL={vdd / 2:g} RISE=1 TD={tedge - 0.2:.4f}n "
                        f"TARG v({p}) VAL={vdd / 2:g} CROSS=1 TD={tedge - 0.2:.4f}n")
    deck.append(".endc\n.end\n")
    vals, _ = run_deck("\n".join(deck), workdir, f"seq_{corner.lib}")
    return judge_cycles(c, corner, stim, expect, vals, P)


def judge_cycles(c: CellDef, corner: Corner, stim: list[dict], expect: list[dict], vals: dict[str, float],
                 P: float) -> SimResult:
    """The sequential bench's verdict from its samples (vals: s<k>_<pin> in volts, tcq_<pin> in
    s): every compared cycle's outputs equal the model's, and every cycle but the first compared."""
    outs = [p for p, d in c.bench_pins.items() if d == "output"]
    vdd = corner.vdd
    rows, ok, compared = [], True, 0
    for k, (v, e) in enumerate(zip(stim, expect)):
        got = {}
        for p in outs:
            key = f"s{k}_{p.lower()}"
            if key not in vals:
                raise RuntimeError(f"{c.name}: measurement {key} missing at {corner.name}")
            got[p] = levels.binary(vals[key], vdd)
        cmp = {p: e[p] for p in outs if e[p] in ("0", "1")}
        good = all(got[p] == cmp[p] for p in cmp)
        compared += bool(cmp)
        ok &= good
        rows.append({"cycle": k, "in": v, "expect": e, "got": got, "ok": good,
                     "volts": {p: vals[f"s{k}_{p.lower()}"] for p in outs}})
    tcq = {p: vals.get(f"tcq_{p.lower()}") for p in outs}
    bad = [r for r in rows if not r["ok"]]
    tq = ", ".join(f"{p} {t * 1e12:.0f} ps" for p, t in tcq.items() if t is not None)
    detail = (f"{compared}/{compared} clock edges match the Verilog model (period {P:g} ns); clock-to-Q {tq}"
              if ok else f"{len(bad)} of {len(rows)} cycles differ from the model, e.g. {bad[0]}")
    ok &= compared >= len(rows) - 1
    return SimResult(c.name, corner.name, ok, detail, rows, values={"tcq_s": tcq, "period_ns": P})
