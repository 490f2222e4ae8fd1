"""Characterization (NLDM timing, internal power, input capacitance, leakage) of every row cell on
its Magic-extracted netlist with parasitics, one ngspice session per cell and corner.

Why our own and not lctime: lctime recognises the cell function from the transistor network and
knows one supply and one ground; our cells have a third supply (VMID, an isolated well and a
real rail for ternary cells), ternary pins and sub-rail pins, and a model-derived function.

How one session works (``deck``): the netlist holds one copy of the extracted cell per group
(below), each with its own input sources, its own VDD and VMID sources and its own loads. The
.control block first sets the first copy to every input state and runs ``op`` (leakage), then,
for every table point, alters the input ramps and the loads and runs one ``tran``; the waveforms
are written with ``wrdata`` and measured here in Python (``measure``). The models load once.

Stimulus and measurement (the convention, also printed in every Liberty header):
* Arcs come from the Verilog model (bench/model.py, Icarus). For an input pin, a side-input
  vector and a pair of input levels {a, b} (binary: {0, 1}; ternary: {T, 0}, {0, +1}, {T, +1})
  for which some output changes, one "group" (a copy of the cell) is driven a -> b, then b -> a.
* The input is a linear ramp between the two levels; its slew (the table's index) is the time
  from 20% to 80% of that transition's own swing, so the full ramp lasts slew / 0.6.
* Delay: from 50% of the input transition's swing to 50% of the output transition's swing.
  Transition: 20% to 80% of the output transition's swing. Binary pins: the usual 50% / 20-80%
  of the rail. Ternary pins: T<->+1 at VDD/2, T<->0 at VDD/4, 0<->+1 at 3VDD/4. A sub-rail
  pin (CellDef.pin_rails, e.g. a level shifter's VSS..VMID input) swings between its rails.
* A table (cell_rise, rise_transition, ...) is the worst (largest) value over every measured
  transition of that direction (output rising: T->0, 0->+1, T->+1) and every sensitizing
  side-input vector.
* Internal energy of a transition (rise_power / fall_power, pJ): the energy delivered by the
  copy's sources - VDD, VMID and the inputs held constant (a side input is a rail for the cell:
  tclamp0's A charges the load when EN releases the clamp), not the switching input - from just
  before the input ramp begins until the next edge (by then the output has settled within 1% of
  its swing, else the window is doubled), minus the static power of those sources at the
  operating point (op) of the input state before the edge up to the input's 50% point, and of
  the state after it from there on, minus the energy the load took from the source of the
  final level, C * (V_end - V_start) * V_final (binary rise: about C*VDD^2; fall: 0), V_end the
  output at the window's end (the < 1% still to come is outside both terms).
  Pass-gate edges (tgate A -> Y, tclamp0 A -> Y): the switching input's driver charges the load
  through the channel, so nothing is subtracted for the load; power tools count that energy as
  the output net's switching power. An edge is a pass-gate edge when the switching input
  delivers more than 80% of the extra load charge from the smallest to the largest load (less
  than 20%: the cell's sources do; between: the characterization stops). The pass-gate edges
  are listed in a comment in the internal_power group.
* Input capacitance: the charge from the input source over an edge / the input swing, at the
  smallest load, averaged over the slews and groups (rise and fall separately); pin
  capacitance is their mean. A pin with no arc (an enable whose effect is high impedance) gets
  one group of its own for its capacitance.
* Leakage: ``op`` with gmin 1e-15 for every input state; the power dissipated in the cell,
  -sum(V_s * I_s) over every source connected to it: VDD, VMID and the input drivers (a
  clamp's input delivers power into VMID). A value below 0 (numerical floor, a few 1e-6 nW)
  is written as 0. cell_leakage_power is the mean over the states.
* max_capacitance: the load at which the worst output transition at the largest input slew
  reaches default_max_transition (1.5 ns), linear between table loads, clamped to the table:
  at most the largest load, and the smallest load if the limit is passed even there.
* Function: from the model; an input always driven as the complement of another (ls_dcvs:
  B = !A) is not a variable of the function, which is written in the true pin, and the cell
  carries pin_opposite.

Sequential cells (dff_x1: D, CLK -> Q on the rising edge of CLK), one interactive ngspice
(pipe mode) per corner with two copies of the cell; Python drives the runs (``characterize_seq``):
* State: a copy starts with CLK low and Q chosen by a .nodeset (the slave holds it). The
  measured rising CLK edge begins H after time 0 and CLK stays high for H (H = 6 ns at tt,
  8 ns at ss); maximum time step H / 300, as above.
* CLK -> Q (timing_type rising_edge, timing_sense non_unate): D changes H/2 before the edge
  (50% to 50%); delay from CLK 50% to Q 50%, transition Q 20-80%, over the slew (of CLK) and
  load grids of the other cells. Internal energy of the arc: as above, minus the energy of the
  same clock edge with D = Q (the CLK pin's own internal energy), so that the two add up.
* CLK and D internal energy (tables over the pin's own transition): supply energy over the edge
  minus the static power of the states before and after it (their leakage runs); CLK with D = Q (Q does not change), mean of Q = 0 and Q = 1; D with CLK low (the
  master follows D, Q does not change). Their capacitance: charge over the same edges / swing.
* Setup and hold (setup_rising, hold_rising; rise_constraint / fall_constraint for D rising /
  falling; index_1 = D transition, index_2 = CLK transition, both 0.01, 0.2, 1.2 ns; Q load
  0.0025 pF): a separation s between the 50% points of D and CLK passes if Q completes its
  transition (crosses 50% once and ends within 10% of the swing of its new level) with a
  CLK->Q delay at most 10% above the delay with s = H/2. Setup: D changes s before the edge and
  Q must take the new D; hold: D changes s after the edge and Q must take the old D. The table
  holds the smallest passing s (negative if D may change on the other side of the edge),
  found by a bracketed search on [-H/2, H/2] (bisection, then regula falsi with the Illinois
  step once both ends have a delay) down to 2 ps; the passing end is written.
* Leakage of each state (D, CLK, Q: all 8 reachable): the copy is brought to the state (from
  D = Q, a clock edge if CLK = 1, then D), left 1 ms at rest, and the currents of the supplies
  and of the D and CLK drivers are read at the end (an op cannot choose the state of a latch);
  they must have settled to 1%. The supplies' part is the static power of the energy tables.
* Every cell (combinational and sequential) is simulated on its extracted netlist with the elements in a canonical order (Magic's order
  varies between extractions and would move the last printed digit).
* ff (IQ, IQN) { next_state : "D"; clocked_on : "CLK"; }, Q function "IQ". Minimum pulse
  widths are not characterized.
"""
from __future__ import annotations

import argparse
import itertools
import json
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from .. import cells
from ..verify import spice
from . import model
from .levels import level_volts, rails

# ---- the grids (identical at every corner) ----------------------------------------------------
SLEWS_NS = (0.01, 0.03, 0.08, 0.2, 0.5, 1.2)         # input transition, 20-80% (ns)
LOADS_X1_PF = (0.0005, 0.0025, 0.008, 0.025, 0.07)   # output load (pF) of a x1 drive; x N for drive N
MAX_TRANSITION_NS = 1.5                              # library default_max_transition
# time step: the truncation-error control is tightened (trtol 0.5, default 7) instead of forcing
# a small fixed step: against a 0.5 ps step the tables differ by < 1% (delay) and < 2.5%
# (transition, power) at 30x fewer time points; idle time between edges then costs little.
STEPS_PER_HALF = 300     # largest time step = half period / 300
TRTOL = 0.5
T_EDGE_NS = 0.05         # first input edge
PRECISION = 4                                        # decimals printed (ns, pF, pJ, nW)
ORDER = {"T": 0, "0": 1, "1": 2}                     # ternary order (binary 0 < 1 likewise)
LEVELS_TERN = ("T", "0", "1")
LEVELS_BIN = ("0", "1")

BUILD = Path(os.environ.get("EVTRIT_BUILD", "build"))
LIB_DIR = Path(__file__).resolve().parents[3] / "lib"
NO_LOGIC = ("tap", "fill", "decap")


class CharError(RuntimeError):
    pass


# ---- what a cell is ----------------------------------------------------------------------------
def drive(c) -> int:
    """Drive strength N (load grid = N x the x1 grid): CellDef.drive if present, else _xN."""
    d = getattr(c, "drive", None)
    if d:
        return int(d)
    m = re.search(r"_x(\d+)$", c.name)
    return int(m.group(1)) if m else 1


def loads_pf(c) -> tuple[float, ...]:
    n = drive(c)
    return tuple(round(x * n, 6) for x in LOADS_X1_PF)


def ins_outs(c) -> tuple[list[str], list[str]]:
    """Inputs and outputs as the benches drive them (CellDef.bench_pins: an inout pin of a
    transmission gate is driven as an input on one side and loaded as an output on the other)."""
    pins = getattr(c, "bench_pins", None) or c.pins
    return ([p for p, d in pins.items() if d == "input"], [p for p, d in pins.items() if d == "output"])


def levels_of(c, pin: str) -> tuple[str, ...]:
    return LEVELS_TERN if pin in c.ternary_pins else LEVELS_BIN


@dataclass(frozen=True)
class Group:
    """One stimulus: input ``pin`` goes a -> b -> a with the other inputs held at ``side``."""
    pin: str
    side: tuple          # ((pin, level), ...) sorted
    a: str
    b: str
    outs: tuple          # ((out, level at a, level at b), ...) for outputs that change
    state_a: tuple = ()  # the input vector (levels in plan()'s input order) at a, and at b
    state_b: tuple = ()

    @property
    def key(self) -> str:
        s = "".join(f"{p}{v}" for p, v in self.side)
        return f"{self.pin}_{self.a}{self.b}_{s}".lower()


def partner(c) -> dict[str, str]:
    """Complementary input pairs, both ways (ls_dcvs: {"B": "A", "A": "B"})."""
    return {**c.complement, **{v: k for k, v in c.complement.items()}}


def _not(level: str) -> str:
    return {"0": "1", "1": "0"}[level]


def plan(c) -> dict:
    """Everything the model says about a cell: groups to simulate, functions, unateness."""
    ins, outs = ins_outs(c)
    vecs = model.vectors(c)
    vals = model.evaluate(c, vecs) if ins or outs else [{}]
    table = {tuple(v[p] for p in ins): o for v, o in zip(vecs, vals)}
    groups, sense = [], {}
    mate = partner(c)
    for pin in ins:
        others = [p for p in ins if p != pin and p != mate.get(pin)]
        for sidev in itertools.product(*(levels_of(c, p) for p in others)):
            side = tuple(sorted(zip(others, sidev)))
            sd = dict(side)
            for a, b in itertools.combinations(levels_of(c, pin), 2):
                # a complementary input (ls_dcvs: B = not A) moves with the pin, mirrored
                ka = tuple(a if p == pin else _not(a) if p == mate.get(pin) else sd[p] for p in ins)
                kb = tuple(b if p == pin else _not(b) if p == mate.get(pin) else sd[p] for p in ins)
                if ka not in table or kb not in table:      # not a legal input state
                    continue
                oa, ob = table[ka], table[kb]
                ch = tuple((o, oa[o], ob[o]) for o in outs
                           if oa[o] != ob[o] and oa[o] in ORDER and ob[o] in ORDER)
                for o, x, y in ch:
                    s = sense.setdefault((o, pin), set())
                    s.add("positive" if ORDER[y] > ORDER[x] else "negative")
                if ch:
                    groups.append(Group(pin, side, a, b, ch, ka, kb))
    for pin in ins:
        if not any(g.pin == pin for g in groups):
            # no arc (an enable whose effect is z, or a pin that changes nothing alone): one
            # group only for its capacitance, side inputs at their lowest level, legal or not
            lv = levels_of(c, pin)
            side = tuple(sorted((p, levels_of(c, p)[0]) for p in ins if p != pin))
            groups.append(Group(pin, side, lv[0], lv[-1], ()))
    unate = {k: ("positive_unate" if v == {"positive"} else
                 "negative_unate" if v == {"negative"} else "non_unate") for k, v in sense.items()}
    funcs, tristate = {}, {}
    if all(p not in c.ternary_pins for p in ins):
        # a pin driven as the complement of another (ls_dcvs: B = !A) is not a variable of the
        # function: it is written in the true pin, with pin_opposite in the cell
        names = [p for p in ins if p not in c.complement]
        full = list(itertools.product("01", repeat=len(names)))
        proj = {}
        for k, o in table.items():
            proj.setdefault(tuple(v for q, v in zip(ins, k) if q in names), o)
        for o in outs:
            if o in c.ternary_pins:
                continue
            val = {k: proj[k][o] if k in proj else "X" for k in full}   # illegal: don't care
            on = [k for k in full if val[k] == "1"]
            off = [k for k in full if val[k] == "0"]
            z = [k for k in full if val[k] == "z"]
            dc = [k for k in full if val[k] not in ("0", "1", "z")]
            funcs[o] = boolean(names, on, dc + z, off)
            if z:
                tristate[o] = boolean(names, z, dc, on + off)
    return {"inputs": ins, "outputs": outs, "table": table, "groups": groups, "unate": unate,
            "functions": funcs, "three_state": tristate,
            "vectors": [tuple(v[p] for p in ins) for v in vecs]}


# ---- a Liberty function from a truth table (Quine-McCluskey, small inputs) ---------------------
def boolean(names: list[str], on: list, dc: list, off: list) -> str:
    if not names:
        return "1" if on else "0"
    if not off:
        return "1"
    if not on:
        return "0"
    sop = _sop(names, on, dc)
    inv = _sop(names, off, dc)
    if len(inv) + 3 < len(sop):
        return f"!({inv})" if ("|" in inv or "&" in inv) else f"!{inv}"
    return sop


def _sop(names, on, dc) -> str:
    n = len(names)
    terms = {tuple(int(x) for x in t) for t in on + dc}
    primes, cur = set(), terms
    while cur:
        nxt, used = set(), set()
        for x, y in itertools.combinations(sorted(cur, key=str), 2):
            diff = [i for i in range(n) if x[i] != y[i]]
            if len(diff) == 1 and "-" not in (x[diff[0]], y[diff[0]]):
                t = tuple("-" if i == diff[0] else x[i] for i in range(n))
                nxt.add(t)
                used |= {x, y}
        primes |= cur - used
        cur = nxt
    need = {tuple(int(x) for x in t) for t in on}
    cover = []

    def covers(p, m):
        return all(pv == "-" or pv == mv for pv, mv in zip(p, m))
    while need:
        best = max(sorted(primes, key=str), key=lambda p: (sum(covers(p, m) for m in need),
                                                           sum(v == "-" for v in p)))
        cover.append(best)
        need = {m for m in need if not covers(best, m)}
    parts = []
    for p in sorted(cover, key=str):
        lits = [(nm if v == 1 else f"!{nm}") for nm, v in zip(names, p) if v != "-"]
        parts.append("&".join(lits) if lits else "1")
    if len(parts) == 1:
        return parts[0]
    return " | ".join(f"({t})" if "&" in t else t for t in parts)


# ---- the deck ----------------------------------------------------------------------------------
def _pulse(va: float, vb: float, slew_ns: float, half_ns: float) -> str:
    r = slew_ns / 0.6
    return (f"[ {va:.6g} {vb:.6g} {T_EDGE_NS:g}n {r:.6g}n {r:.6g}n {half_ns - r:.6g}n "
            f"{4 * half_ns:.6g}n ]")


def deck(c, pex: Path, ports: list[str], corner, p: dict, half_ns: float, data_dir: str) -> str:
    """One netlist holding one copy of the cell per group, and a .control block that runs the
    leakage states (op) and then every table point (alter the ramps and loads, tran, wrdata)."""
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
                         f"{_pulse(lq[_not(g.a)], lq[_not(g.b)], SLEWS_NS[0], half_ns)[1:-1].join('()')}")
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
        lets = [f"leak{k}_vdd = i(vdd_{g0})", f"leak{k}_vmid = i(vmid_{g0})"] + [
            f"leak{k}_in_{q} = i(vin_{g0}_{q})" for q in ins]
        K += ["op"] + [f"let {x}" for x in lets] + [
            "print " + " ".join(x.split(" =")[0] for x in lets), "destroy all"]
    for q, v in groups[0].side:
        K.append(f"alter vin_{g0}_{q} = {level_volts(c, q, corner)[v]:g}")
    if groups[0].pin in mate:      # the leakage states left the complement's pulse flat
        q, g = mate[groups[0].pin], groups[0]
        lq = level_volts(c, q, corner)
        K.append(f"alter @vin_{g0}_{q}[pulse] = {_pulse(lq[_not(g.a)], lq[_not(g.b)], SLEWS_NS[0], half_ns)}")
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
                K.append(f"alter @vin_{g.key}_{q}[pulse] = {_pulse(lq[_not(g.a)], lq[_not(g.b)], slew, half_ns)}")
        for j, cl in enumerate(loads_pf(c)):
            K += [f"alter c_{g.key}_{o} = {cl:g}p" for g in groups for o in outs]
            K.append(f"tran 1p {T_EDGE_NS + 2 * half_ns:.6g}n 0 {half_ns * 1000 / STEPS_PER_HALF:.4g}p")
            K.append(f"wrdata {data_dir}/p{i}{j}.data {' '.join(vecs)}")
            K.append("destroy all")
    K += [".endc", ".end", ""]
    return "\n".join(L + K)


# ---- measuring ---------------------------------------------------------------------------------
def read_wrdata(path: Path) -> dict[str, list[float]]:
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    cols = [[] for _ in names]
    for ln in lines[1:]:
        parts = ln.split()
        if len(parts) == len(names):
            for k, x in enumerate(parts):
                cols[k].append(float(x))
    return {n.lower(): col for n, col in zip(names, cols)}


def crossing(t, v, level: float, t_from: float, rising: bool) -> float | None:
    for k in range(1, len(t)):
        if t[k] <= t_from:
            continue
        a, b = v[k - 1], v[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return t[k - 1] + (level - a) * (t[k] - t[k - 1]) / (b - a)
    return None


def integral(t, y, t0: float, t1: float) -> float:
    s = 0.0
    for k in range(1, len(t)):
        a, b = max(t[k - 1], t0), min(t[k], t1)
        if b <= a:
            continue
        dt = t[k] - t[k - 1]
        ya = y[k - 1] + (y[k] - y[k - 1]) * (a - t[k - 1]) / dt
        yb = y[k - 1] + (y[k] - y[k - 1]) * (b - t[k - 1]) / dt
        s += (ya + yb) / 2 * (b - a)
    return s


def value_at(t, y, t0: float) -> float:
    for k in range(1, len(t)):
        if t[k] >= t0:
            dt = t[k] - t[k - 1]
            return y[k - 1] + (y[k] - y[k - 1]) * ((t0 - t[k - 1]) / dt if dt else 0)
    return y[-1]


def edge(t, vout, t_edge, slew_ns, v_out: tuple) -> dict | None:
    """Delay and transition of one edge (seconds); None if the output never got there."""
    oa, ob = v_out
    t_in50 = t_edge + slew_ns / 0.6 / 2 * 1e-9
    up = ob > oa
    lvl = lambda f: oa + f * (ob - oa)  # noqa: E731
    t50 = crossing(t, vout, lvl(0.5), t_edge, up)
    t20 = crossing(t, vout, lvl(0.2), t_edge, up)
    t80 = crossing(t, vout, lvl(0.8), t20 if t20 is not None else t_edge, up)
    if None in (t50, t20, t80):
        return None
    return {"delay": t50 - t_in50, "transition": t80 - t20}


class _Lower(dict):
    """ngspice lower-cases every vector name."""
    def __getitem__(self, k):
        return dict.__getitem__(self, k.lower())


SETTLE = 0.01           # an output has settled within 1% of its swing of the final level
PASS_SPLIT = (0.2, 0.8)  # share of the load's charge delivered by the inputs: supply edge / pass edge


def static_power(c, p: dict, corner, leak_vals: dict) -> list[dict[str, float]]:
    """Static power (W) delivered by each source at the operating point of each input vector:
    {"VDD": .., "VMID": .., <input pin>: ..}, each -V * I."""
    vals = _Lower(leak_vals)
    out = []
    for k, vec in enumerate(p["vectors"]):
        d = {"VDD": -corner.vdd * vals[f"leak{k}_vdd"], "VMID": -corner.vmid * vals[f"leak{k}_vmid"]}
        for q, v in zip(p["inputs"], vec):
            d[q] = -level_volts(c, q, corner)[v] * vals[f"leak{k}_in_{q}"]
        out.append(d)
    return out


def measure(c, p: dict, corner, points: dict, leak_vals: dict, half_ns: float) -> dict:
    """Tables (ns, pJ), pin caps (pF) and leakage (nW) from the waveforms of every point."""
    H = half_ns * 1e-9
    # edge e's window: from just before its input ramp begins to just before the next one
    w0 = [T_EDGE_NS * 1e-9 - 1e-12, T_EDGE_NS * 1e-9 + H - 1e-12]
    vdd, vmid = corner.vdd, corner.vmid
    static = static_power(c, p, corner, leak_vals)
    index = {vec: k for k, vec in enumerate(p["vectors"])}
    res = {"leakage": [], "arcs": {}, "cap": {}, "unsettled": [], "pass_edges": []}
    for vec, st in zip(p["vectors"], static):
        res["leakage"].append((vec, max(sum(st.values()) * 1e9, 0.0)))   # below 0: numerical floor
    loads = loads_pf(c)
    n_s, n_l = len(SLEWS_NS), len(loads)
    data_of = {k: _Lower(v) for k, v in points.items()}
    mate = partner(c)

    def switching(g) -> list[str]:
        return [g.pin] + ([mate[g.pin]] if g.pin in mate else [])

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
                        q / (lvi[y] - lvi[x]) * 1e12)
                if not g.outs:
                    continue
                before, after = (g.state_a, g.state_b) if e == 0 else (g.state_b, g.state_a)
                t_in50 = t0 + 1e-12 + SLEWS_NS[i] / 0.6 / 2 * 1e-9
                srcs = ["VDD", "VMID"] + side
                e_static = (sum(static[index[before]][k] for k in srcs) * (t_in50 - t0)
                            + sum(static[index[after]][k] for k in srcs) * (t1 - t_in50))
                e_sup = integral(t, pwr, t0, t1)
                for o, oa, ob in g.outs:
                    lo = level_volts(c, o, corner)
                    va, vb = (lo[oa], lo[ob]) if e == 0 else (lo[ob], lo[oa])
                    vo = data[f"v(o_{tag}_{o})"]
                    m = edge(t, vo, t0 + 1e-12, SLEWS_NS[i], (va, vb))    # the ramp's start
                    v_end = value_at(t, vo, t1)
                    if m is None or abs(v_end - vb) > SETTLE * abs(vb - va):
                        res["unsettled"].append(f"{tag} {o} point {i},{j} edge {e}")
                        continue
                    # who charged the load: the share of its charge that the switching input
                    # delivered, from the smallest to the largest load of this slew
                    share = ((q_switching(g, e, i, n_l - 1) - q_switching(g, e, i, 0))
                             / ((loads[-1] - loads[0]) * 1e-12 * (vb - va)))
                    if PASS_SPLIT[0] < share < PASS_SPLIT[1]:
                        raise CharError(f"{c.name}: edge {x}->{y} of {g.pin} (group {tag}, slew {SLEWS_NS[i]}): "
                                        f"the input delivers {share:.0%} of the load's charge, neither "
                                        "the supplies' nor a pass gate's")
                    passing = share >= PASS_SPLIT[1]
                    # the load's energy over the window: its charge so far (within 1% of the
                    # swing) from the source of the final level; the rest comes after the window
                    e_load = 0.0 if passing else cl * (v_end - va) * vb
                    direction = "rise" if vb > va else "fall"
                    e_int = e_sup - e_static - e_load
                    arc = res["arcs"].setdefault(f"{o}|{g.pin}", {})
                    for name, val in ((f"cell_{direction}", m["delay"] * 1e9),
                                      (f"{direction}_transition", m["transition"] * 1e9),
                                      (f"{direction}_power", e_int * 1e12)):
                        tab = arc.setdefault(name, [[None] * n_l for _ in range(n_s)])
                        tab[i][j] = val if tab[i][j] is None else max(tab[i][j], val)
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


def _settle_estimate(c, corner) -> float:
    """First guess of the half period (ns), doubled until every output settles. Idle time is
    cheap (the step grows), so the guess is generous."""
    return (4.0 if corner.lib == "tt" else 6.0) + SLEWS_NS[-1] / 0.6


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
        cap = res["cap"].get(pin, {})
        rise = _mean(cap.get("rise", []))
        fall = _mean(cap.get("fall", []))
        pins[pin] = {"direction": "input", "rise_capacitance": rise, "fall_capacitance": fall,
                     "capacitance": (rise + fall) / 2 if cap else None}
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
                   "max_capacitance": _max_cap(c, timing)}
    leak = []
    for vec, nw in res["leakage"]:
        leak.append({"state": dict(zip(ins, vec)), "nW": nw})
    return {"cell": c.name, "corner": corner.name, "pins": pins, "leakage": leak,
            "loads": list(loads_pf(c)), "drive": drive(c), "half_ns": res["half_ns"],
            "seconds": res["seconds"]}


def _mean(x):
    return sum(x) / len(x) if x else 0.0


def _max_cap(c, timing) -> float | None:
    """Load at which the worst output transition at the largest input slew reaches
    MAX_TRANSITION_NS (linear between grid loads), clamped to [smallest, largest] grid load."""
    loads = loads_pf(c)
    if not timing:
        return None
    worst = [max(tab[-1][j] for t in timing for k in ("rise_transition", "fall_transition")
                 if (tab := t.get(k)) and tab[-1][j] is not None) for j in range(len(loads))]
    if worst[0] >= MAX_TRANSITION_NS:
        return loads[0]     # past the limit at every load: clamped to the table, never below it
    for j in range(1, len(loads)):
        if worst[j] >= MAX_TRANSITION_NS:
            f = (MAX_TRANSITION_NS - worst[j - 1]) / (worst[j] - worst[j - 1])
            return loads[j - 1] + f * (loads[j] - loads[j - 1])
    return loads[-1]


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
                      ".control", "option numdgt=10", "op", "let leak0_vdd = i(vdd_l)",
                      "let leak0_vmid = i(vmid_l)", "print leak0_vdd leak0_vmid", ".endc", ".end", ""])
    vals, _ = spice.run_deck(text, workdir, f"char_{corner.lib}")
    res = measure(c, dict(p, groups=[], vectors=[()]), corner, {}, vals, 1.0)
    res["half_ns"] = 0.0
    res["seconds"] = round(time.time() - t0, 2)
    return finish(c, p, corner, res)


# ---- sequential cells (dff_x1): clock-to-output, setup and hold --------------------------------
# One interactive ngspice (pipe mode) per cell and corner holds SEQ_COPIES copies of the cell,
# each with its own D, CLK, VDD and VMID sources and Q load. Python alters the sources, runs
# ``tran``, reads the waveforms (wrdata) and decides the next separations of the setup/hold
# search between runs; the models load once. A copy that a run does not use has constant inputs.
# (Copies share the time step, so the cost of a run grows as copies x events: a few copies per
# run and more runs is cheaper than one run with a copy per table point.)
CLOCK_PIN = "CLK"
SEQ_COPIES = 2                           # copies in the session: one starts at Q = 0, one at Q = 1
CONSTRAINT_SLEWS_NS = (0.01, 0.2, 1.2)   # setup/hold grid: D transition x CLK transition (ns)
PUSHOUT = 0.10                           # a setup/hold pass: CLK->Q at most 10% over its reference
SEARCH_NS = 0.002                        # the search ends when the bracket is 2 ps wide
LEAK_SETTLE_NS = 1e6                     # leakage: supply currents after 1 ms at rest
CONSTRAINT_LOAD_INDEX = 1                # Q load of the setup/hold copies: LOADS_X1_PF[1] x drive
SEQ_KINDS = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"))


def canonical_netlist(pex: Path, out: Path) -> tuple[Path, list[str]]:
    """The extracted netlist with its elements sorted and renamed (R and C terminals in order):
    Magic writes the same parasitics in a different order from one extraction to the next, and
    the order moves pA currents and the bracketed search's near-boundary trials in the last
    printed digit. The same circuit gives the same deck, hence the same bytes. Returns the file
    and its (sorted) subcircuit ports."""
    head, elems, tail, ports = [], [], [], []
    for ln in Path(pex).read_text().splitlines():
        f = ln.split()
        if f and f[0].lower() == ".subckt":
            ports = sorted(f[2:])
            head.append(" ".join([f[0], f[1]] + ports))
            continue
        if not f or f[0].startswith(("*", ".")):
            (tail if elems else head).append(ln)
            continue
        if f[0].startswith("+") or tail:
            raise CharError(f"{pex}: unexpected line for canonical ordering: {ln!r}")
        kind = f[0][0].upper()
        if kind not in "RCX":
            raise CharError(f"{pex}: unexpected element {f[0]}")
        rest = (sorted(f[1:3]) + f[3:]) if kind in "RC" and len(f) == 4 else f[1:]
        elems.append((kind, tuple(rest)))
    elems.sort()
    count: dict[str, int] = {}
    body = []
    for kind, rest in elems:
        n = count.get(kind, 0)
        count[kind] = n + 1
        body.append(f"{kind}{n} " + " ".join(rest))
    if not ports:
        raise CharError(f"{pex}: no .subckt line")
    Path(out).write_text("\n".join(head + body + tail) + "\n")
    return Path(out), ports


def _seq_half(corner) -> float:
    """Half clock period H (ns): CLK is high for H and low for H; the setup/hold search window
    is +-H/2 around the clock edge."""
    return 6.0 if corner.lib == "tt" else 8.0


class Session:
    """One ngspice in pipe mode (``ngspice -p``, then ``source deck``): commands in, output back
    up to a marker. The models load once; every output is checked for the simulator's errors
    as run_deck does, and the whole conversation is kept in <name>.log."""

    def __init__(self, text: str, workdir: Path, name: str, timeout_s: float = 3600):
        import subprocess
        import threading
        workdir = Path(workdir).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / f"{name}.sp").write_text(text)
        self.name = name
        self.log = open(workdir / f"{name}.log", "w")
        try:
            self.p = subprocess.Popen(["ngspice", "-p"], cwd=workdir, text=True,
                                      stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                      stderr=subprocess.STDOUT, bufsize=1)
        except FileNotFoundError:
            self.log.close()
            raise CharError("ngspice is not on PATH") from None
        self.timer = threading.Timer(timeout_s, self.p.kill)
        self.timer.daemon = True
        self.timer.start()
        self.n = 0
        try:
            # one OpenMP thread: the kit's ngspice defaults to 2, which in pipe mode keep a
            # second core busy-waiting for little gain (the pool already uses the cores)
            self.cmd(["set num_threads=1", f"source {name}.sp"])
        except BaseException:
            self.close()
            raise

    def cmd(self, lines: list[str]) -> str:
        self.n += 1
        mark = f"EVTRIT_DONE_{self.n}"
        self.p.stdin.write("\n".join(list(lines) + [f"echo {mark}"]) + "\n")
        self.p.stdin.flush()
        out = []
        for ln in self.p.stdout:
            out.append(ln)
            if ln.strip() == mark:
                break
        else:
            self.log.write("".join(out))
            raise CharError(f"ngspice ({self.name}) ended before {mark}")
        text = "".join(out)
        self.log.write(text)
        low = text.lower()
        for bad in spice._FATAL:
            if bad.lower() in low:
                line = next((ln for ln in text.splitlines() if bad.lower() in ln.lower()), bad)
                raise CharError(f"ngspice ({self.name}): {line.strip()}")
        return text

    def close(self):
        try:
            if self.p.poll() is None:
                self.p.stdin.write("quit\n")
                self.p.stdin.close()
                self.p.wait(timeout=60)
        except (OSError, ValueError, Exception):
            pass
        finally:
            self.timer.cancel()
            if self.p.poll() is None:
                self.p.kill()
                self.p.wait()
            self.log.close()


def _pulse_vec(v1: float, v2: float, td: float, r: float, pw: float, per: float) -> str:
    """A PULSE vector for ``alter`` (times in ns with 9 digits: the search works at 1 ps)."""
    return f"[ {v1:.6g} {v2:.6g} {td:.9g}n {r:.9g}n {r:.9g}n {pw:.9g}n {per:.9g}n ]"


def _const(v: float) -> str:
    return _pulse_vec(v, v, 1.0, 1.0, 1.0, 4.0)


class SeqTimes:
    """The clock of a sequential copy: low from 0, PULSE(0 VDD TE r r H-r 4H): one rising edge
    beginning at TE = T0 + H (the measured edge) and one falling edge beginning at TF = TE + H.
    The stored state at time 0 is chosen by a .nodeset on Q (CLK low: the slave holds Q)."""

    def __init__(self, half_ns: float):
        self.H = half_ns
        self.TE = T_EDGE_NS + half_ns
        self.TF = self.TE + half_ns
        self.END = self.TF + half_ns
        self.W = half_ns / 2                     # setup/hold search window +-W

    def clk(self, vdd: float, slew_ns: float) -> str:
        r = slew_ns / 0.6
        return _pulse_vec(0.0, vdd, self.TE, r, self.H - r, 4 * self.H)

    def te50(self, slew_ns: float) -> float:
        return self.TE + slew_ns / 0.6 / 2

    def data(self, v0: float, v1: float, d_slew: float, c_slew: float, sep: float) -> str:
        """D goes v0 -> v1 once, its 50% point ``sep`` ns after the 50% point of the clock edge
        (before it when ``sep`` < 0)."""
        r = d_slew / 0.6
        return _pulse_vec(v0, v1, self.te50(c_slew) + sep - r / 2, r, 8 * self.H, 16 * self.H)


def seq_deck(c, pex: Path, ports: list[str], corner) -> str:
    """The netlist of one sequential session: SEQ_COPIES copies with constant inputs; the first
    half start with Q = 0, the second half with Q = 1 (.nodeset)."""
    idle = f"PULSE{_const(0.0)[1:-1].join('()')}"
    L = [f"* sequential characterization of {c.name} at {corner.name}", spice.header(corner, power=True),
         f".option trtol={TRTOL:g}", ".option noinit", f".include {pex}"]   # noinit: a short log
    for k in range(SEQ_COPIES):
        tag = f"x{k}"
        q0 = corner.vdd if k >= SEQ_COPIES // 2 else 0.0
        conn = {"VSS": "0", "VDD": f"vdd_{tag}", "VMID": f"vmid_{tag}", "D": f"d_{tag}",
                CLOCK_PIN: f"c_{tag}", "Q": f"q_{tag}"}
        L += [f"Vdd_{tag} vdd_{tag} 0 {corner.vdd:g}", f"Vmid_{tag} vmid_{tag} 0 {corner.vmid:g}",
              f"Vd_{tag} d_{tag} 0 {idle}", f"Vc_{tag} c_{tag} 0 {idle}",
              f"C_{tag} q_{tag} 0 {loads_pf(c)[0]:g}p",
              spice.instance(tag, c.name, ports, conn).rstrip(), f".nodeset v(q_{tag})={q0:g}"]
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10", ".endc", ".end", ""]
    return "\n".join(L)


def _seq_edge(t, q, tm: SeqTimes, c_slew: float, v0: float, v1: float, vdd: float,
              t_end: float) -> float | None:
    """CLK->Q delay (s) of the clock edge if Q completes v0 -> v1 (crosses 50% once and is
    within 10% of the swing of v1 at ``t_end``), else None. Q must be at v0 when the edge begins."""
    te = tm.TE * 1e-9
    if abs(value_at(t, q, te) - v0) > 0.1 * vdd:
        raise CharError(f"Q is not at {v0:g} V when the clock edge begins (state not set)")
    mid = (v0 + v1) / 2
    up = v1 > v0
    tc = crossing(t, q, mid, te, up)
    if tc is None or crossing(t, q, mid, tc, not up) is not None:
        return None
    if abs(value_at(t, q, t_end - 2e-12) - v1) > 0.1 * vdd:
        return None
    return tc - tm.te50(c_slew) * 1e-9


class _Unsettled(Exception):
    pass


def characterize_seq(c, ext, corner, workdir: Path) -> dict:
    """A positive-edge flip-flop (D, CLK -> Q) at one corner, in one ngspice session."""
    half = _seq_half(corner)
    t0 = time.time()
    err = None
    for attempt in range(3):
        try:
            res = _seq_session(c, ext, corner, Path(workdir), half)
            break
        except _Unsettled as e:
            err = e
            half *= 2
    else:
        raise CharError(f"{c.name} at {corner.name}: outputs never settle: {err}")
    res["half_ns"] = half
    res["seconds"] = round(time.time() - t0, 2)
    return res


def _seq_session(c, ext, corner, workdir: Path, half: float) -> dict:
    vdd, vmid = corner.vdd, corner.vmid
    tm = SeqTimes(half)
    loads = loads_pf(c)
    n_half = SEQ_COPIES // 2
    low, high = [f"x{k}" for k in range(n_half)], [f"x{k}" for k in range(n_half, SEQ_COPIES)]
    dd = workdir.resolve() / f"seq_{corner.lib}"
    if dd.exists():
        shutil.rmtree(dd)
    dd.mkdir(parents=True)
    pex, ports = canonical_netlist(ext.pex_spice, dd / f"{c.name}.canonical.spice")
    s = Session(seq_deck(c, pex, ports, corner), dd, f"char_{corner.lib}")
    tmax = f"{half * 1000 / STEPS_PER_HALF:.4g}p"
    runs = [0]

    def batches(items: list, q_of) -> list[list]:
        """[(copy, item), ...] per run: items whose Q starts low on the low copies, high on high."""
        lo = [x for x in items if q_of(x) == 0]
        hi = [x for x in items if q_of(x) != 0]
        out = []
        for n in range(0, max(len(lo), len(hi)), n_half):
            out.append(list(zip(low, lo[n:n + n_half])) + list(zip(high, hi[n:n + n_half])))
        return out

    def run(batch, alters: list[str], tran: str, vecs: list[str]):
        """One tran with the batch's copies driven (``alters``) and the others idle."""
        used = {tag for tag, _ in batch}
        K = [x for tag in low + high if tag not in used
             for x in (f"alter @vc_{tag}[pulse] = {_const(0.0)}", f"alter @vd_{tag}[pulse] = {_const(0.0)}")]
        runs[0] += 1
        f = dd / f"run{runs[0]}.data"
        s.cmd(K + alters + [tran, f"wrdata {f.name} {' '.join(vecs)}", "destroy all"])
        data = _Lower(read_wrdata(f))
        f.unlink()           # measured here, not kept
        return data
    try:
        # -- leakage: every state from Q (nodeset) with CLK low and D = Q; for CLK = 1 the clock
        # rises (storing D = Q), then D takes its level; rest LEAK_SETTLE_NS with the step free
        # to grow; the supply currents at the last time point are the leakage
        states = [dict(zip(("D", CLOCK_PIN, "Q"), st)) for st in itertools.product("01", repeat=3)]
        leak = {}
        r = SLEWS_NS[0] / 0.6
        long = 10 * LEAK_SETTLE_NS
        for batch in batches(states, lambda st: int(st["Q"])):
            K = []
            for tag, st in batch:
                q, dv, ck = (vdd * int(st[p]) for p in ("Q", "D", CLOCK_PIN))
                K.append(f"alter c_{tag} = {loads[0]:g}p")
                K.append(f"alter @vc_{tag}[pulse] = {_pulse_vec(0.0, ck, tm.TE, r, long, 2 * long)}")
                K.append(f"alter @vd_{tag}[pulse] = {_pulse_vec(q, dv, tm.TF, r, long, 2 * long)}")
            data = run(batch, K, f"tran 10p {LEAK_SETTLE_NS:g}n 0 {LEAK_SETTLE_NS / 20:g}n",
                       [f"i(vdd_{tag}) i(vmid_{tag}) i(vc_{tag}) i(vd_{tag}) v(q_{tag})" for tag, _ in batch])
            for tag, st in batch:
                vq = data[f"v(q_{tag})"][-1]
                if abs(vq - vdd * int(st["Q"])) > 0.05 * vdd:
                    raise CharError(f"{c.name}: leakage state D={st['D']} CLK={st[CLOCK_PIN]} did not "
                                    f"hold Q = {st['Q']}: v(Q) = {vq:.3g} V")
                pw = -(vdd * data[f"i(vdd_{tag})"][-1] + vmid * data[f"i(vmid_{tag})"][-1])
                half_way = -(vdd * value_at(data["time"], data[f"i(vdd_{tag})"], LEAK_SETTLE_NS * 0.5e-9)
                             + vmid * value_at(data["time"], data[f"i(vmid_{tag})"], LEAK_SETTLE_NS * 0.5e-9))
                if abs(pw - half_way) > 0.01 * abs(pw) + 1e-15:
                    raise CharError(f"{c.name}: leakage of state {st} still moving after {LEAK_SETTLE_NS:g} ns "
                                    f"({half_way:.4g} W -> {pw:.4g} W)")
                # dissipated in the cell: the supplies and the D and CLK drivers
                every = pw - vdd * (int(st["D"]) * data[f"i(vd_{tag})"][-1]
                                    + int(st[CLOCK_PIN]) * data[f"i(vc_{tag})"][-1])
                leak[tuple(sorted(st.items()))] = {"state": st, "nW": max(every * 1e9, 0.0), "supplies_w": pw}
        static = {k: v.pop("supplies_w") for k, v in leak.items()}
        leakage = [leak[k] for k in sorted(leak)]

        def p_static(d, ck, q) -> float:
            """Static power (W) of the supplies in state (D, CLK, Q)."""
            return static[tuple(sorted({"D": str(d), CLOCK_PIN: str(ck), "Q": str(q)}.items()))]

        # -- CLK->Q tables, clock-only energy and the D pin, per CLK slew: a copy per Q direction
        # and load, and two with D = Q (the clock toggles and Q does not change)
        n_s, n_l = len(SLEWS_NS), len(loads)
        arc = {k: [[None] * n_l for _ in range(n_s)] for k in
               ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
        clk_e = {"rise": [], "fall": []}
        d_e = {"rise": [], "fall": []}
        cap = {CLOCK_PIN: {"rise": [], "fall": []}, "D": {"rise": [], "fall": []}}
        te, tf, end = tm.TE * 1e-9, tm.TF * 1e-9, tm.END * 1e-9
        items = [("clk", "0", 0), ("clk", "1", 0)] + [("arc", d, j) for d in ("rise", "fall") for j in range(n_l)]
        q_of = lambda x: (x[1] == "1") if x[0] == "clk" else (x[1] == "fall")  # noqa: E731
        for i, slew in enumerate(SLEWS_NS):
            got = {}
            for batch in batches(items, q_of):
                K = []
                for tag, (kind, d, j) in batch:
                    K += [f"alter c_{tag} = {loads[j]:g}p", f"alter @vc_{tag}[pulse] = {tm.clk(vdd, slew)}"]
                    if kind == "clk":
                        K.append(f"alter @vd_{tag}[pulse] = {_const(vdd * int(d))}")
                    else:
                        v0, v1 = (0.0, vdd) if d == "rise" else (vdd, 0.0)
                        K.append(f"alter @vd_{tag}[pulse] = {tm.data(v0, v1, slew, slew, -tm.W)}")
                data = run(batch, K, f"tran 1p {tm.END:.9g}n 0 {tmax}",
                           ["v(q_{0}) i(vc_{0}) i(vd_{0}) i(vdd_{0}) i(vmid_{0})".format(tag) for tag, _ in batch])
                t = data["time"]
                for tag, it in batch:
                    pwr = [-(vdd * x + vmid * y) for x, y in zip(data[f"i(vdd_{tag})"], data[f"i(vmid_{tag})"])]
                    got[it] = (t, data[f"v(q_{tag})"], pwr, data[f"i(vc_{tag})"], data[f"i(vd_{tag})"])

            def energy(g, a, b, mid, before, after):
                """Supply energy over [a, b] minus the static power of the state before the
                input's 50% point ``mid`` and of the state after it."""
                t, pwr = g[0], g[2]
                return integral(t, pwr, a, b) - p_static(*before) * (mid - a) - p_static(*after) * (b - mid)
            c50 = tm.te50(slew) * 1e-9                   # the clock's rising 50% point
            f50 = c50 + tm.H * 1e-9                      # and its falling one
            er, ef = [], []
            for lv in "01":
                g = got[("clk", lv, 0)]
                t, q = g[0], g[1]
                for when in (te, tf, end - 2e-12):
                    if abs(value_at(t, q, when) - vdd * int(lv)) > 0.05 * vdd:
                        raise CharError(f"{c.name}: Q moved with D = Q = {lv} (state not held)")
                er.append(energy(g, te, tf, c50, (lv, 0, lv), (lv, 1, lv)))
                ef.append(energy(g, tf, end, f50, (lv, 1, lv), (lv, 0, lv)))
                cap[CLOCK_PIN]["rise"].append(-integral(t, g[3], te, tf) / vdd * 1e12)
                cap[CLOCK_PIN]["fall"].append(-integral(t, g[3], tf, end) / -vdd * 1e12)
            clk_e["rise"].append(_mean(er) * 1e12)
            clk_e["fall"].append(_mean(ef) * 1e12)
            for d in ("rise", "fall"):
                v0, v1 = (0.0, vdd) if d == "rise" else (vdd, 0.0)
                for j in range(n_l):
                    g = got[("arc", d, j)]
                    t, q = g[0], g[1]
                    m = edge(t, q, te, slew, (v0, v1))
                    q_end = value_at(t, q, tf - 2e-12)
                    if m is None or abs(q_end - v1) > SETTLE * vdd:
                        raise _Unsettled(f"slew {slew} load {loads[j]}: Q does not settle before CLK falls")
                    cl = loads[j] * 1e-12
                    b0, b1 = int(v0 > 0), int(v1 > 0)
                    arc[f"cell_{d}"][i][j] = m["delay"] * 1e9
                    arc[f"{d}_transition"][i][j] = m["transition"] * 1e9
                    arc[f"{d}_power"][i][j] = ((energy(g, te, tf, c50, (b1, 0, b0), (b1, 1, b1))
                                                - cl * (q_end - v0) * v1) * 1e12 - clk_e["rise"][-1])
                    if j == 0:   # the D edge, W before the clock edge, CLK low (the master follows D)
                        a = (tm.te50(slew) - tm.W - slew / 0.6 / 2) * 1e-9
                        d_e[d].append(energy(g, a, te, a + slew / 0.6 / 2 * 1e-9, (b0, 0, b0),
                                             (b1, 0, b0)) * 1e12)
                        cap["D"][d].append(-integral(t, g[4], a, te) / (v1 - v0) * 1e12)

        # -- setup and hold: a bracketed search on the separation of every table point
        points = [(kind, d, a, b) for kind, d in SEQ_KINDS for a in range(len(CONSTRAINT_SLEWS_NS))
                  for b in range(len(CONSTRAINT_SLEWS_NS))]

        def levels(kind, d):
            """(D before, D after, Q before the edge, Q after) in volts: D makes its ``d``
            transition before the edge (setup: Q follows) or after it (hold: Q takes the old D)."""
            v0, v1 = (0.0, vdd) if d == "rise" else (vdd, 0.0)
            return (v0, v1, v0, v1) if kind == "setup" else (v0, v1, v1, v0)

        def trial(seps: dict) -> dict:
            """CLK->Q delay (s, or None) of each point at its separation (ns, D before the edge
            for setup, after it for hold)."""
            out = {}
            for batch in batches(sorted(seps), lambda pt: levels(pt[0], pt[1])[2]):
                K = []
                for tag, pt in batch:
                    kind, d, a, b = pt
                    dv0, dv1, _, _ = levels(kind, d)
                    ds, cs = CONSTRAINT_SLEWS_NS[a], CONSTRAINT_SLEWS_NS[b]
                    sep = -seps[pt] if kind == "setup" else seps[pt]
                    K += [f"alter c_{tag} = {loads[CONSTRAINT_LOAD_INDEX]:g}p",
                          f"alter @vc_{tag}[pulse] = {tm.clk(vdd, cs)}",
                          f"alter @vd_{tag}[pulse] = {tm.data(dv0, dv1, ds, cs, sep)}"]
                data = run(batch, K, f"tran 1p {tm.TF:.9g}n 0 {tmax}", [f"v(q_{tag})" for tag, _ in batch])
                for tag, pt in batch:
                    _, _, q0, q1 = levels(pt[0], pt[1])
                    out[pt] = _seq_edge(data["time"], data[f"v(q_{tag})"], tm, CONSTRAINT_SLEWS_NS[pt[3]],
                                        q0, q1, vdd, tm.TF * 1e-9)
            return out
        far = trial({pt: tm.W for pt in points})
        bad = [pt for pt, v in far.items() if v is None]
        if bad:
            raise _Unsettled(f"setup/hold points {bad[:3]} fail with D {tm.W:g} ns from the edge")
        limit = {pt: v * (1 + PUSHOUT) for pt, v in far.items()}
        cons, untested = _search(trial, points, limit, far, -tm.W, tm.W)
        if untested:    # the search never tried the failing end: it must fail
            near = trial({pt: -tm.W for pt in untested})
            bad = [pt for pt, v in near.items() if v is not None and v <= limit[pt]]
            if bad:
                raise CharError(f"{c.name} at {corner.name}: setup/hold points {bad[:3]} still pass with "
                                f"D {tm.W:g} ns on the wrong side of the edge (no bracket)")
    finally:
        s.close()

    n_c = len(CONSTRAINT_SLEWS_NS)
    tables = {}
    for (kind, d, a, b), v in cons.items():
        tables.setdefault(kind, {}).setdefault(f"{d}_constraint", [[None] * n_c for _ in range(n_c)])[a][b] = v
    timing = [{"related_pin": CLOCK_PIN, "timing_sense": "non_unate", "timing_type": "rising_edge",
               "edges": [], **arc}]
    pins = {
        CLOCK_PIN: {"direction": "input", "clock": True,
                    "power": {"rise_power": clk_e["rise"], "fall_power": clk_e["fall"]}},
        "D": {"direction": "input", "power": {"rise_power": d_e["rise"], "fall_power": d_e["fall"]},
              "constraints": [{"related_pin": CLOCK_PIN, "timing_type": f"{kind}_rising", **tables[kind]}
                              for kind in ("hold", "setup")]},
        "Q": {"direction": "output", "function": "IQ", "three_state": None, "timing": timing,
              "max_capacitance": _max_cap(c, timing)},
    }
    for p in (CLOCK_PIN, "D"):
        rise, fall = _mean(cap[p]["rise"]), _mean(cap[p]["fall"])
        pins[p].update({"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2})
    return {"cell": c.name, "corner": corner.name, "pins": pins, "leakage": leakage,
            "ff": {"iq": "IQ", "iqn": "IQN", "next_state": "D", "clocked_on": CLOCK_PIN},
            "loads": list(loads), "drive": drive(c), "constraint_slews": list(CONSTRAINT_SLEWS_NS),
            "constraint_reference_ns": {" ".join(map(str, pt)): round(v * 1e9, 6) for pt, v in far.items()},
            "runs": runs[0]}


def _search(trial, points, limit, far, lo0, hi0) -> tuple[dict, list]:
    """Smallest separation (ns) that passes, per point, to SEARCH_NS: a bracket [fail, pass]
    narrowed by regula falsi on g = delay / limit - 1 with the Illinois step where both ends have
    a delay, and by bisection where the failing end has none (Q never completed). ``trial``
    maps {point: separation} to {point: delay s or None}; ``far`` is the delay at ``hi0``.
    ``lo0`` is taken to fail; the points whose failing end is still ``lo0`` untried are returned
    for the caller to check."""
    lo = {pt: [lo0, None] for pt in points}
    hi = {pt: [hi0, far[pt] / limit[pt] - 1] for pt in points}
    side = {pt: 0 for pt in points}
    while True:
        seps = {}
        for pt in points:
            (a, ga), (b, gb) = lo[pt], hi[pt]
            w = b - a
            if w <= SEARCH_NS:
                continue
            x = (a + b) / 2
            if ga is not None and ga > gb:
                x = b - gb * (b - a) / (gb - ga)
            x = min(max(x, a + SEARCH_NS / 2), b - SEARCH_NS / 2)   # at least half the tolerance in
            seps[pt] = x
        if not seps:
            break
        r = trial(seps)
        for pt, x in seps.items():
            g = None if r[pt] is None else r[pt] / limit[pt] - 1
            if g is not None and g <= 0:
                hi[pt] = [x, g]
                if side[pt] == 1 and lo[pt][1] is not None:     # Illinois: the kept end counts half
                    lo[pt][1] /= 2
                side[pt] = 1
            else:
                lo[pt] = [x, g]
                if side[pt] == -1:
                    hi[pt][1] /= 2
                side[pt] = -1
    return ({pt: round(hi[pt][0], 6) for pt in points}, [pt for pt in points if lo[pt][0] == lo0])


# ---- the independent bench: one arc re-simulated against the Liberty text ----------------------
# Separate from the characterizer on purpose: it reads the tables back from the Liberty file,
# drives one copy of the cell per transition with a PULSE source, lets ngspice measure the delay
# (meas TRIG/TARG), and runs with trapezoidal integration and a fixed 1 ps maximum step.
def liberty_arc(text: str, cell: str, pin: str, related: str) -> dict:
    """Index vectors and delay tables of one timing group, parsed from Liberty text."""
    m = re.search(rf"(?ms)^  cell \({re.escape(cell)}\) {{(.*?)^  }}$", text)
    if not m:
        raise CharError(f"no cell {cell} in the Liberty text")
    body = m.group(1)
    pm = re.search(rf"(?ms)^    pin \({re.escape(pin)}\) {{(.*?)^    }}$", body)
    tm = re.search(rf'(?ms)^      timing \(\) {{\s*related_pin : "{re.escape(related)}";(.*?)^      }}$',
                   pm.group(1))
    if not tm:
        raise CharError(f"no arc {related} -> {pin} in {cell}")
    out = {}
    for k, tpl, vals in re.findall(r"(?ms)(\w+) \((\w+)\) {\s*values \((.*?)\);", tm.group(1)):
        rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', vals)]
        out[k] = rows
        t = re.search(rf"(?ms)lu_table_template \({tpl}\) {{.*?index_1 \(\"([^\"]*)\"\);"
                      rf"\s*index_2 \(\"([^\"]*)\"\);", text)
        out["index_1"] = [float(x) for x in t.group(1).split(",")]
        out["index_2"] = [float(x) for x in t.group(2).split(",")]
    return out


def bilinear(i1, i2, tab, x: float, y: float) -> float:
    def seg(ix, v):
        k = max(0, min(len(ix) - 2, next((n for n in range(len(ix) - 1) if v <= ix[n + 1]), len(ix) - 2)))
        return k, (v - ix[k]) / (ix[k + 1] - ix[k])
    a, fa = seg(i1, x)
    b, fb = seg(i2, y)
    return ((1 - fa) * (1 - fb) * tab[a][b] + fa * (1 - fb) * tab[a + 1][b]
            + (1 - fa) * fb * tab[a][b + 1] + fa * fb * tab[a + 1][b + 1])


def resim(c, ext, corner, pin: str, related: str, points: list, workdir: Path) -> list[dict]:
    """Worst delay (ns) of output rise and fall for input ``related`` -> output ``pin`` at each
    (slew ns, load pF), over every sensitizing state and level pair, by ngspice's meas."""
    ins, outs = ins_outs(c)
    vecs = model.vectors(c)
    table = {tuple(v[p] for p in ins): o for v, o in zip(vecs, model.evaluate(c, vecs))}
    pairs = []
    comp = partner(c).get(related)     # an input that moves as the complement of ``related``
    for key, o in table.items():
        st = dict(zip(ins, key))
        for b in levels_of(c, related):
            k2 = tuple(b if p == related else _not(b) if p == comp else st[p] for p in ins)
            a = st[related]
            if ORDER[b] > ORDER[a] and k2 in table and o[pin] in ORDER and table[k2][pin] in ORDER \
                    and o[pin] != table[k2][pin]:
                pairs.append((st, a, b, o[pin], table[k2][pin]))
    sv = {"VSS": "0", "VMID": "VMIDR", "VDD": "VDDR"}
    L = [f"* independent delay bench {c.name} {related}->{pin} at {corner.name}",
         spice.header(corner, power=False), f".include {ext.pex_spice}",
         f"VVDDR VDDR 0 {corner.vdd:g}", f"VVMIDR VMIDR 0 {corner.vmid:g}"]
    width = 8.0 if corner.lib == "tt" else 12.0
    meas, k = [], 0
    for n, (slew, load) in enumerate(points):
        for st, a, b, oa, ob in pairs:
            lv, lo = level_volts(c, related, corner), level_volts(c, pin, corner)
            tr = slew / 0.6
            conn = {"VDD": "VDDR", "VSS": "0", "VMID": "VMIDR"}
            for p in ins:
                if p == related:
                    conn[p] = f"a{k}"
                    L.append(f"VA{k} a{k} 0 PULSE({lv[a]:g} {lv[b]:g} 0.2n {tr:g}n {tr:g}n {width:g}n {3 * width:g}n)")
                elif p == comp:
                    lc = level_volts(c, p, corner)
                    conn[p] = f"ac{k}"
                    L.append(f"VAC{k} ac{k} 0 PULSE({lc[_not(a)]:g} {lc[_not(b)]:g} 0.2n {tr:g}n {tr:g}n "
                             f"{width:g}n {3 * width:g}n)")
                else:
                    v = level_volts(c, p, corner)[st[p]]
                    L.append(f"VS{k}_{p} s{k}_{p} 0 {v:g}")
                    conn[p] = f"s{k}_{p}"
            for o in outs:
                conn[o] = f"y{k}_{o}"
                L.append(f"CL{k}_{o} y{k}_{o} 0 {load:g}p")
            L.append(spice.instance(f"R{k}", c.name, ext.ports, conn).rstrip())
            vi = (lv[a] + lv[b]) / 2
            vo = (lo[oa] + lo[ob]) / 2
            for edge_no, (x, y) in ((1, (oa, ob)), (2, (ob, oa))):
                kind = "rise" if ORDER[y] > ORDER[x] else "fall"
                meas.append((f"d{k}_{edge_no}", n, kind))
                L.append(f".meas tran d{k}_{edge_no} TRIG v(a{k}) VAL={vi:g} CROSS={edge_no} "
                         f"TARG v(y{k}_{pin}) VAL={vo:g} CROSS={edge_no}")
            k += 1
    L.append(f".tran 0.1p {2 * width + 1:g}n 0 1p\n.end\n")
    vals, _ = spice.run_deck("\n".join(L), workdir, f"resim_{corner.lib}")
    res = []
    for n, (slew, load) in enumerate(points):
        r = {"slew": slew, "load": load}
        for name, nn, kind in meas:
            if nn == n:
                if name not in vals:
                    raise CharError(f"{c.name}: independent bench measured no {name}")
                r[f"cell_{kind}"] = max(r.get(f"cell_{kind}", -1e9), vals[name] * 1e9)
        res.append(r)
    return res


def first_arc(text: str, cell: str) -> tuple[str, str] | None:
    """(output pin, related pin) of the first delay arc (not a setup/hold constraint)."""
    m = re.search(rf"(?ms)^  cell \({re.escape(cell)}\) {{(.*?)^  }}$", text)
    for pin, body in re.findall(r"(?ms)^    pin \((\w+)\) {(.*?)^    }$", m.group(1) if m else ""):
        for rel, kind in re.findall(r'(?m)^      timing \(\) {\s*related_pin : "(\w+)";'
                                    r'(?:\s*timing_sense : \w+;)?\s*timing_type : (\w+);', body):
            if kind in ("combinational", "rising_edge", "falling_edge"):
                return pin, rel
    return None


def resim_seq(c, ext, corner, pin: str, related: str, points: list, workdir: Path) -> list[dict]:
    """The flip-flop's CLK -> Q delay (ns) of Q rise and Q fall at each (CLK slew ns, load pF),
    by ngspice's meas: a free-running clock (period 2 x width), D toggled while CLK is low, so
    that the 2nd rising edge stores 1 and the 3rd stores 0; one copy per point."""
    if (pin, related) != ("Q", CLOCK_PIN):
        raise CharError(f"{c.name}: the independent bench knows only {CLOCK_PIN} -> Q, not {related} -> {pin}")
    vdd = corner.vdd
    width = 8.0 if corner.lib == "tt" else 12.0
    L = [f"* independent clock-to-output bench {c.name} {related}->{pin} at {corner.name}",
         spice.header(corner, power=False), f".include {ext.pex_spice}",
         f"VVDDR VDDR 0 {vdd:g}", f"VVMIDR VMIDR 0 {corner.vmid:g}"]
    for k, (slew, load) in enumerate(points):
        tr = slew / 0.6
        t_d = 0.2 + width + tr          # D rises after the 1st falling edge, falls after the 2nd
        L += [f"VC{k} c{k} 0 PULSE(0 {vdd:g} 0.2n {tr:g}n {tr:g}n {width - tr:g}n {2 * width:g}n)",
              f"VD{k} d{k} 0 PULSE(0 {vdd:g} {t_d:g}n 10p 10p {2 * width - 0.01:g}n {8 * width:g}n)",
              f"CL{k} q{k} 0 {load:g}p",
              spice.instance(f"F{k}", c.name, ext.ports,
                             {"VDD": "VDDR", "VSS": "0", "VMID": "VMIDR", "D": f"d{k}",
                              CLOCK_PIN: f"c{k}", "Q": f"q{k}"}).rstrip()]
        for name, edge_no, kind in ((f"r{k}", 2, "RISE"), (f"f{k}", 3, "FALL")):
            t0 = 0.2 + 2 * width * (edge_no - 1)
            L.append(f".meas tran {name} TRIG v(c{k}) VAL={vdd / 2:g} RISE={edge_no} "
                     f"TARG v(q{k}) VAL={vdd / 2:g} TD={t0:g}n {kind}=1")
    L.append(f".tran 0.1p {4 * width + width:g}n 0 1p\n.end\n")
    vals, _ = spice.run_deck("\n".join(L), workdir, f"resim_{corner.lib}")
    res = []
    for k, (slew, load) in enumerate(points):
        r = {"slew": slew, "load": load}
        for name, kind in ((f"r{k}", "rise"), (f"f{k}", "fall")):
            if name not in vals:
                raise CharError(f"{c.name}: independent bench measured no {name}")
            r[f"cell_{kind}"] = vals[name] * 1e9
        res.append(r)
    return res


def check_arc(name: str, lib_dir: Path, corner_key: str = "tt", workdir: Path | None = None,
              ext=None, tol: float = 0.10, points: list | None = None) -> dict:
    """Re-simulate one arc of a cell (its first output's first timing group) with the
    independent bench at a point off the table grid (geometric middle of the 3rd and 4th index
    of both axes) and compare with the bilinear interpolation of the Liberty table."""
    from ..views import liberty
    cor = spice.corner(corner_key)
    text = liberty.lib_path(lib_dir, cor.name).read_text()
    arc = first_arc(text, name)
    rec = {"cell": name, "corner": cor.name, "ok": True, "points": []}
    if arc is None:
        rec["detail"] = "no timing arc"
        return rec
    pin, related = arc
    tabs = liberty_arc(text, name, pin, related)
    i1, i2 = tabs["index_1"], tabs["index_2"]
    points = points or [(round(math.sqrt(i1[2] * i1[3]), 4), round(math.sqrt(i2[2] * i2[3]), 6))]
    c = cells.get(name)
    workdir = Path(workdir or BUILD / "charlib_check" / name).resolve()
    if ext is None:
        _, ext = extract_cell(name, workdir)
    sims = (resim_seq if c.family == "sequential" else resim)(c, ext, cor, pin, related, points,
                                                               workdir / "sim")
    for r in sims:
        for k in ("cell_rise", "cell_fall"):
            if k not in tabs or k not in r:
                continue
            want = bilinear(i1, i2, tabs[k], r["slew"], r["load"])
            err = (want - r[k]) / r[k]
            ok = abs(err) <= tol
            rec["ok"] &= ok
            rec["points"].append({"table": k, "slew": r["slew"], "load": r["load"], "liberty": want,
                                  "bench": r[k], "error": err, "ok": ok})
    rec["arc"] = f"{related} -> {pin}"
    rec["detail"] = "; ".join(f"{p['table']} at {p['slew']} ns, {p['load']} pF: Liberty {p['liberty']:.4f} "
                              f"ns, bench {p['bench']:.4f} ns ({100 * p['error']:+.1f}%)" for p in rec["points"])
    return rec


def check_library(lib_dir: Path, names: list[str], jobs: int, root: Path | None = None,
                  corners=("tt", "ss")) -> list[str]:
    """One arc per cell and corner within 10% of its table; prints and returns the failures."""
    root = Path(root or BUILD / "charlib_check").resolve()
    bad = []
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = {ex.submit(_check_all_corners, n, Path(lib_dir), root / n, corners): n for n in names}
        for f in as_completed(futs):
            for rec in f.result():
                state = "ok" if rec["ok"] else "FAIL"
                print(f"check {rec['cell']} {rec['corner']}: {state} {rec.get('arc', '')} {rec['detail']}",
                      flush=True)
                if not rec["ok"]:
                    bad.append(f"{rec['cell']}@{rec['corner']}")
    return sorted(bad)


def _check_all_corners(name, lib_dir, workdir, corners):
    workdir.mkdir(parents=True, exist_ok=True)
    os.environ["OMP_NUM_THREADS"] = "1"
    _, ext = extract_cell(name, workdir)
    return [check_arc(name, lib_dir, k, workdir / k, ext=ext) for k in corners]


# ---- one cell, all corners ---------------------------------------------------------------------
def _cpu() -> float:
    """CPU seconds of this process and its finished children (ngspice)."""
    import resource
    a, b = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime


def extract_cell(name: str, workdir: Path):
    from ..flow import built
    from ..verify import extract
    workdir.mkdir(parents=True, exist_ok=True)
    b = built(name)
    gds = workdir / f"{name}.gds"
    b.cell.write_gds(gds)
    ex = extract.extract(gds, name, workdir / "ext")
    return b, ex


def characterize(name: str, root: Path | None = None, corners=tuple(spice.CORNERS)) -> dict:
    """Characterize one cell at the given corners; returns {corner name: data} (+ area, times)."""
    from .. import template as T
    root = Path(root or BUILD / "charlib").resolve() / name
    if root.exists():
        shutil.rmtree(root)
    c = cells.get(name)
    os.environ["OMP_NUM_THREADS"] = "1"     # one thread per ngspice: the pool uses the cores
    t0 = time.time()
    b, ex = extract_cell(name, root)
    out = {"cell": name, "area": round(b.spec.sites * T.SITE * T.HEIGHT, 4),
           "extract_s": round(time.time() - t0, 2), "corners": {}}
    for k in corners:
        cor = spice.corner(k)
        fn = (characterize_seq if c.family == "sequential" else
              characterize_corner if (c.pins and c.bench not in NO_LOGIC + ("tie",)) else no_logic)
        cpu0 = _cpu()
        out["corners"][cor.name] = fn(c, ex, cor, root / "sim")
        out["corners"][cor.name]["cpu_s"] = round(_cpu() - cpu0, 2)
    (root / "char.json").write_text(json.dumps(out, indent=1, sort_keys=True))
    return out


def run(names: list[str], jobs: int, root: Path | None = None, out: Path | None = None,
        keep_others: bool = False) -> dict:
    """Characterize cells in a process pool; write lib/evtrit__<corner>.lib (keeping the other
    cells of an existing library with ``keep_others``); return the data."""
    from ..views import liberty
    t0 = time.time()
    data = {}
    failed = []
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = {ex.submit(characterize, n, root): n for n in names}
        for k, f in enumerate(as_completed(futs), 1):
            n = futs[f]
            try:
                d = f.result()
            except Exception as e:  # reported, and no library is written
                failed.append(n)
                print(f"[{k}/{len(names)} {time.time() - t0:6.1f}s] {n}: FAILED {type(e).__name__}: {e}",
                      flush=True)
                continue
            data[n] = d
            per = ", ".join(f"{cn} {v['seconds']:.1f}s ({v.get('cpu_s', 0):.1f} CPU-s)"
                            for cn, v in d["corners"].items())
            print(f"[{k}/{len(names)} {time.time() - t0:6.1f}s] {n}: extract {d['extract_s']:.1f}s, "
                  f"{per}", flush=True)
    if failed:
        raise CharError(f"characterization failed for {' '.join(sorted(failed))}; no Liberty written")
    if out is not None:
        for path in liberty.write_libraries(data, Path(out), keep_others):
            print(path)
    return data


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m evtrit.bench.charlib",
                                 description="characterize cells and write the Liberty files")
    ap.add_argument("--cells", nargs="*", help="default: every row cell (a subset replaces only "
                    "those cells in the existing library files)")
    ap.add_argument("-j", "--jobs", type=int, default=int(os.environ.get("EVTRIT_JOBS", os.cpu_count() or 2)))
    ap.add_argument("--out", default=str(LIB_DIR), help="directory of the Liberty files (default lib/)")
    ap.add_argument("--build", default=str(BUILD / "charlib"))
    ap.add_argument("--check", action="store_true",
                    help="afterwards re-simulate one arc per cell with the independent bench")
    ap.add_argument("--check-only", action="store_true",
                    help="only re-simulate one arc per cell against the Liberty files in --out")
    a = ap.parse_args(argv)
    names = a.cells or [c.name for c in cells.all_cells() if c.row]
    if not a.check_only:
        try:
            run(names, a.jobs, Path(a.build), Path(a.out), keep_others=bool(a.cells))
        except CharError as e:
            print(f"charlib: {e}", file=sys.stderr)
            return 1
    if a.check or a.check_only:
        bad = check_library(Path(a.out), names, a.jobs, Path(a.build) / "check")
        print("one arc per cell within 10%: " + ("all pass" if not bad else "FAILED " + " ".join(bad)))
        return 1 if bad else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
