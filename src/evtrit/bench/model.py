"""The Verilog model as reference: run Icarus on a cell's model (a source file) over every input
value and read back its outputs. Binary pins take 0/1; ternary pins take T/0/+1 in the 2-bit ABI
(and the invalid code, which the model must not turn into a legal value)."""
from __future__ import annotations

import itertools
import subprocess
import tempfile
from pathlib import Path

from ..cells import CellDef
from .levels import ABI, FROM_ABI


class ModelError(RuntimeError):
    pass


def input_values(c: CellDef, pin: str, invalid: bool = False) -> list[str]:
    if pin in c.ternary_pins:
        return ["T", "0", "1"] + (["X"] if invalid else [])
    return ["0", "1"]


def vectors(c: CellDef, invalid: bool = False) -> list[dict[str, str]]:
    ins = [p for p, d in c.bench_pins.items() if d == "input"]
    combos = itertools.product(*(input_values(c, p, invalid) for p in ins))
    vecs = [dict(zip(ins, v)) for v in combos] or [{}]
    return [v for v in vecs if c.legal is None or c.legal(v)]


def evaluate(c: CellDef, vecs: list[dict[str, str]]) -> list[dict[str, str]]:
    """Outputs of the Verilog model for each input vector."""
    ins = [p for p, d in c.bench_pins.items() if d == "input"]
    outs = [p for p, d in c.bench_pins.items() if d == "output"]
    decl, conn = [], []
    drv = {}
    for p in ins:
        w = "[1:0] " if p in c.ternary_pins else ""
        if c.pins.get(p) == "inout":   # an inout port is a wire driven from a register
            drv[p] = f"{p}_drv"
            decl.append(f"  reg {w}{p}_drv;\n  wire {w}{p} = {p}_drv;")
        else:
            decl.append(f"  reg {w}{p};")
        conn.append(f".{p}({p})")
    for p in outs:
        w = "[1:0] " if p in c.ternary_pins else ""
        decl.append(f"  wire {w}{p};")
        conn.append(f".{p}({p})")
    steps = []
    for v in vecs:
        for p in ins:
            val = v[p]
            lit = f"2'b{ABI[val]}" if p in c.ternary_pins else f"1'b{val}"
            steps.append(f"    {drv.get(p, p)} = {lit};")
        fmt = " ".join("%b" for _ in outs)
        steps.append(f"    #1 $display(\"EVTRIT {fmt}\"{''.join(', ' + o for o in outs)});")
    tb = ("`timescale 1ns/1ps\nmodule tb;\n" + "\n".join(decl) +
          f"\n  {c.name} dut ({', '.join(conn)});\n  initial begin\n" + "\n".join(steps) +
          "\n    $finish;\n  end\nendmodule\n")
    with tempfile.TemporaryDirectory() as d:
        tbf = Path(d) / "tb.v"
        tbf.write_text(tb)
        exe = Path(d) / "tb.vvp"
        p = subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(tbf), str(c.verilog)],
                           capture_output=True, text=True)
        if p.returncode:
            raise ModelError(f"iverilog rejected the model of {c.name}: {p.stderr.strip()}")
        p = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
    rows = [ln.split()[1:] for ln in p.stdout.splitlines() if ln.startswith("EVTRIT")]
    if len(rows) != len(vecs):
        raise ModelError(f"model of {c.name} printed {len(rows)} rows for {len(vecs)} vectors")
    res = []
    for row in rows:
        o = {}
        for name, bits in zip(outs, row):
            if name in c.ternary_pins:
                o[name] = FROM_ABI.get(bits.lower(), "X")
            else:
                o[name] = bits.lower() if bits.lower() in ("0", "1", "z") else "X"
        res.append(o)
    return res
