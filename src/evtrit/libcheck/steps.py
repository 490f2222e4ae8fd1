"""The flip-flop's logic for the checker, as a sequence of (D, CLK) steps simulated on the cell
(independent of any Liberty): one copy driven through FUNCTION_STEPS, each step held one
clock-high time, Q read at its end. declared.storage_points runs the Liberty's ff (or latch)
group and Q's function over the same steps and compares."""
from __future__ import annotations

from pathlib import Path

from . import decks as D
from .sequential import T1, _copy, _src, clock_high, near

# The flip-flop's logic as a sequence of (D, CLK) steps, each held one clock-high time and Q read
# at its end: a rising CLK edge with D = 0 (Q is defined from here on), D moved while CLK is high,
# a falling edge with D != Q, D moved twice while CLK is low, captures of 1 and of 0 on rising
# edges, and again D moved while CLK is high and low and a falling edge with D != Q. A Liberty
# ff, latch or output function other than the cell's disagrees at some step
# (declared.storage_points).
FUNCTION_STEPS = ({"D": "0", "CLK": "0"}, {"D": "0", "CLK": "1"}, {"D": "1", "CLK": "1"},
                  {"D": "1", "CLK": "0"}, {"D": "0", "CLK": "0"}, {"D": "1", "CLK": "0"},
                  {"D": "1", "CLK": "1"}, {"D": "0", "CLK": "1"}, {"D": "0", "CLK": "0"},
                  {"D": "1", "CLK": "0"}, {"D": "0", "CLK": "0"}, {"D": "0", "CLK": "1"},
                  {"D": "0", "CLK": "0"})
STEP_SLEW = 0.05              # ns, the ramps of the step sequence


def deck(x, corner: D.Corner) -> list[str]:
    """One copy driven through FUNCTION_STEPS (step k from T1 + k W); Q read at 0.9 W into each."""
    W, vdd = clock_high(corner), corner.vdd
    L = D.header(corner, "dff step sequence") + [f".include {x.spice}"]
    src = {p: _src(int(FUNCTION_STEPS[0][p]) * vdd, [(T1 + k * W, int(st[p]) * vdd, STEP_SLEW)
                                                      for k, st in enumerate(FUNCTION_STEPS) if k])
           for p in ("CLK", "D")}
    _copy(L, x, "f", corner, src["CLK"], src["D"], D.loads("dff_x1")[0])
    M = [f"meas tran fq_{k} find v(qf) at={T1 + (k + 0.9) * W:.10g}n" for k in range(len(FUNCTION_STEPS))]
    return L + [".control", f"tran {D.TSTEP} {T1 + len(FUNCTION_STEPS) * W:.10g}n"] + M + [
        "echo evtrit_done", ".endc"]


def analyse(corner: D.Corner, vals: dict) -> list[dict]:
    """The step sequence: the inputs of each step and Q at its end (0, 1, or X: not within
    Q_WINDOW of VDD of a level)."""
    v = D.Values(vals)
    out = []
    for k, st in enumerate(FUNCTION_STEPS):
        q = v.get(f"fq_{k}")
        lv = "X" if q is None else "1" if near(q, corner.vdd, corner.vdd) else "0" if near(q, 0.0, corner.vdd) else "X"
        out.append({"in": dict(st), "out": {"Q": lv}, "v": q})
    return out


def measure(x, corner: D.Corner, workdir) -> list[dict]:
    return analyse(corner, D.run(deck(x, corner), Path(workdir), "dff_steps"))
