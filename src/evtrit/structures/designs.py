"""The structures as netlists of our cells, with a row plan: ring oscillators, delay chains and
the addressable array. Nothing here draws: core.build() places and routes a Design.

Rings
  An enabled ring of N stages of CELL and its readout. The enable starts the ring from a defined
  state:
  * inverting binary cells (odd N): iso_clamplo in the loop holds its output at 0 while EN = 0
    (iso EN = not EN, from an inv_x1), so every node sits at a rail; EN = 1 closes the loop;
  * non-inverting binary cells (buffers): nand2_x1 (A = loop, B = EN) is the loop's inversion
    and holds its output at 1 while EN = 0;
  * ternary cells (odd N): a transmission gate closes the loop while EN = 1, and a second one
    (opposite phase) ties the first stage's input to VSS (a tielo) while EN = 0. The disabled
    ring therefore sits in a rail state (T, +1, T, ...), never in the all-0 state, and EN = 1
    starts it from a rail-to-rail transition.
  Readout: an inv_x1 on the last stage (the only load the readout puts on the ring), K
  divide-by-2 stages (dff_x1 with an inv_x1 from Q to D, each clocked by the previous Q), and a
  pad driver (inv_x4 -> inv_x16) into PAD_LOAD_PF on OUT. OUT runs at f_ring / 2^K.
  K is the least count that brings the ring's estimated tt frequency down to OUT_MAX_MHZ: the
  pad driver follows about twice that (readout bench, extracted: 21.9 MHz tt, 17.2 MHz ss), so
  OUT stays readable with the estimate off by up to 2x, and no more divider stages are built
  than the ring bench can show toggling in one extracted run. The estimate (loop_period_ns)
  reads the committed Liberty of the corner: around the loop, each element's cell_rise +
  cell_fall at its node's load (the input capacitance of every pin on the node + WIRE_PF) and
  at the slew of the element before it. It only sizes the divider and the bench's run; every
  figure of the ring is measured (5-stage rings, tt: sti_subrail 23.9 MHz estimated, 37.0
  measured; sti 59.1 / 99.3; inv_x1 1026 / 1228).
  A ring's rows are padded with fill, not decap: padded to the macro's width, a binary ring held
  192 decaps (about 1150 transistors beside its own 150), and its whole-path run (about 250
  ring periods) took 78 min at tt against 4 min unpadded. On silicon the rings therefore have
  no decap of their own; the chains and the array keep theirs.

Chains
  IN -> N segments of S stages of CELL; the end of every segment is a tap, read by an inv_x1 and
  brought out through a pad driver (inv_x4 -> inv_x16) on TAP1..TAPN.

Array
  R x C cells whose A inputs hang on a two-line input bus INA / INB in a checkerboard (cell
  (r, c) on INA when r + c is even): driving the two lines to values with different outputs
  makes every select step visible on OUT and every wrong select detectable. A row decoder (binary address RA, NAND2/NOR2 and
  inverters) drives row lines RS_r / RSB_r, each cell's tgate puts its Y onto its column line
  COL_c while its row is selected; a column decoder (CA) drives the column tgates that put COL_c
  onto the shared output line OUT. OUT is brought out unbuffered (it carries ternary levels for
  ternary cells) and is specified into PAD_LOAD_PF.
"""
from __future__ import annotations

import functools
import math
from pathlib import Path

from .. import cells
from .core import Design, Inst, StructureError, require, width

TERNARY = ("sti", "sti_subrail", "nti", "pti", "tclamp0", "ls_lo2full", "ls_hi2full", "ls_dcvs")
PAD_DRIVER = ("inv_x4", "inv_x16")
OUT_MAX_MHZ = 10.0     # a ring's OUT at tt by the estimate: at most this (the divider's sizing)
WIRE_PF = 0.002        # wire on a ring node, for the estimate only
LIB_DIR = Path(__file__).resolve().parents[3] / "lib"


def is_ternary(cell: str) -> bool:
    c = cells.get(cell)
    return bool(c.ternary_pins) or c.family in ("ternary", "shifters")


def inverting(cell: str) -> bool:
    """Whether the cell's Y is the inverse of A (from its Verilog model, A = 0 and A = 1, or the
    ternary values T and +1, other inputs at their enabling value where the model has them)."""
    from ..bench import model
    c = cells.get(cell)
    vals = ("T", "1") if "A" in c.ternary_pins else ("0", "1")
    ins = [p for p, d in c.bench_pins.items() if d == "input"]
    vecs = []
    for v in vals:
        vec = {p: "0" for p in ins}
        vec["A"] = v
        for p in ins:
            if p == "EN":
                vec[p] = "1"
            elif p == "ENB":
                vec[p] = "0"
            elif p == "B":
                vec[p] = "1" if cell.startswith("nand") else ("0" if cell.startswith("nor") else v)
        vecs.append(vec)
    out = model.evaluate(c, vecs)
    y0, y1 = out[0].get("Y"), out[1].get("Y")
    return (y0, y1) in (("1", "0"), ("1", "T"))


def stage_conn(cell: str, a: str, y: str, en: str = "EN", enb: str = "ENB") -> dict[str, str]:
    """Pins of one stage: A in, Y out; B tied to A (two-input cells used as inverters); enables
    held at their enabling value by the structure's ties (en / enb nets)."""
    c = cells.get(cell)
    conn = {"A": a, "Y": y}
    for p in c.pins:
        if p == "B":
            conn["B"] = a
        elif p == "EN":
            conn["EN"] = en
        elif p == "ENB":
            conn["ENB"] = enb
    unknown = set(c.pins) - set(conn)
    if unknown:
        raise StructureError(f"cell {cell} has pins {sorted(unknown)} a stage cannot drive")
    return conn


def _rows(flow: list[str], widths: dict[str, float], target: float) -> list[list[str]]:
    rows: list[list[str]] = [[]]
    run = 0.0
    for n in flow:
        if rows[-1] and run + widths[n] > target:
            rows.append([])
            run = 0.0
        rows[-1].append(n)
        run += widths[n]
    return rows


def _pad_driver(insts: list[Inst], a: str, out: str, tag: str) -> list[str]:
    mid = f"{tag}_pd"
    insts += [Inst(f"{tag}_pd1", PAD_DRIVER[0], {"A": a, "Y": mid}),
              Inst(f"{tag}_pd2", PAD_DRIVER[1], {"A": mid, "Y": out})]
    return [f"{tag}_pd1", f"{tag}_pd2"]


def _enable_ties(insts: list[Inst], cell: str) -> tuple[str, str]:
    """Nets holding a stage cell's own EN/ENB pins at their enabling value (tiehi/tielo)."""
    c = cells.get(cell)
    en, enb = "", ""
    if "EN" in c.pins:
        insts.append(Inst("tie_en", "tiehi", {"Y": "en_hi"}))
        en = "en_hi"
    if "ENB" in c.pins:
        insts.append(Inst("tie_enb", "tielo", {"Y": "enb_lo"}))
        enb = "enb_lo"
    return en, enb


@functools.lru_cache(maxsize=None)
def _liberty(corner: str):
    from ..libcheck import reader
    f = LIB_DIR / f"evtrit__{corner}.lib"
    try:
        return reader.read(f.read_text())
    except (OSError, reader.LibertyError) as e:
        raise StructureError(f"no Liberty to estimate a ring from: {f}: {e}") from None


def loop_period_ns(insts: list[Inst], loop: list[str], corner: str) -> float:
    """The ring's period estimated from the committed Liberty of ``corner`` (a corner name, e.g.
    tt_025C_1v80): see the module's notes. ``loop``: the names of the loop's elements in signal
    order, each driven on its pin A and driving Y."""
    lib = _liberty(corner)
    by = {i.name: i for i in insts}

    def load(net: str) -> float:
        c = WIRE_PF
        for i in insts:
            pins = lib.cells[i.cell].pins if i.cell in lib.cells else {}
            c += sum(pins[p].capacitance or 0.0 for p, n in i.conn.items()
                     if n == net and p in pins and pins[p].direction == "input")
        return c
    arcs = []
    for n in loop:
        cell = lib.cells.get(by[n].cell)
        arc = cell and next((a for a in cell.pins["Y"].timing if a.related == "A"), None)
        if not arc:
            raise StructureError(f"no A -> Y timing of {by[n].cell} in {lib.name}: no ring estimate")
        arcs.append((arc.tables, load(by[n].conn["Y"])))
    slew, period = 0.1, 0.0
    for _ in range(3):          # the slew around the loop settles in two rounds
        period = 0.0
        for t, ld in arcs:
            period += t["cell_rise"].at(slew, ld) + t["cell_fall"].at(slew, ld)
            slew = (t["rise_transition"].at(slew, ld) + t["fall_transition"].at(slew, ld)) / 2
    return period


def divider_count(f_est_mhz: float) -> int:
    """The least count of divide-by-2 stages, at least one, that brings a ring's estimated
    frequency to OUT_MAX_MHZ or below (module notes)."""
    return max(1, math.ceil(math.log2(f_est_mhz / OUT_MAX_MHZ)))


def ring(cell: str, stages: int, dividers: int | None = None, name: str | None = None) -> Design:
    """``dividers``: the divide-by-2 stages before OUT; by default the least count that brings
    the estimated tt frequency to OUT_MAX_MHZ (module notes)."""
    require(cell, f"ring of {cell}")
    require("dff_x1", "ring readout divider")
    if stages < 3:
        raise StructureError("a ring needs at least 3 stages")
    tern = is_ternary(cell)
    inv = inverting(cell)
    if inv and stages % 2 == 0:
        raise StructureError(f"{cell} is inverting: a ring of it needs an odd number of stages, not {stages}")
    if tern and not inv:
        raise StructureError(f"{cell} is not an inverting ternary cell: no ring of it")
    name = name or f"ro_{cell}_{stages}"
    insts: list[Inst] = []
    flow: list[str] = []
    en_s, enb_s = _enable_ties(insts, cell)
    flow += [i.name for i in insts]
    last = f"n{stages}"
    if tern:
        kick = "tgate loop switch + tgate to a tielo (VSS) on the first stage's input while EN = 0"
        insts += [Inst("en_inv", "inv_x1", {"A": "EN", "Y": "ENB"}),
                  Inst("kick_lo", "tielo", {"Y": "kick_v"}),
                  Inst("loop_tg", "tgate", {"A": last, "EN": "EN", "ENB": "ENB", "Y": "n0"}),
                  Inst("kick_tg", "tgate", {"A": "kick_v", "EN": "ENB", "ENB": "EN", "Y": "n0"})]
        flow += ["en_inv", "kick_lo", "kick_tg", "loop_tg"]
        held = "n0 = T (VSS), then T / +1 alternating along the ring"
    elif inv:
        kick = "iso_clamplo in the loop (clamps the first stage's input to 0 while EN = 0)"
        insts += [Inst("en_inv", "inv_x1", {"A": "EN", "Y": "ISO"}),
                  Inst("kick", "iso_clamplo", {"A": last, "EN": "ISO", "Y": "n0"})]
        flow += ["en_inv", "kick"]
        held = "n0 = 0, then 1 / 0 alternating along the ring"
    else:
        kick = "nand2_x1 in the loop (A = ring, B = EN): the loop's inversion, output 1 while EN = 0"
        insts.append(Inst("kick", "nand2_x1", {"A": last, "B": "EN", "Y": "n0"}))
        flow.append("kick")
        held = "n0 = 1, every node 1"
    for k in range(1, stages + 1):
        insts.append(Inst(f"s{k}", cell, stage_conn(cell, f"n{k - 1}", f"n{k}", en_s, enb_s)))
        flow.append(f"s{k}")
    insts.append(Inst("rd", "inv_x1", {"A": last, "Y": "c0"}))
    flow.append("rd")
    loop = [i.name for i in insts if i.conn.get("Y") == "n0" and i.conn.get("A") == last]
    loop += [f"s{k}" for k in range(1, stages + 1)]
    if dividers is None:
        dividers = divider_count(1e3 / loop_period_ns(insts, loop, "tt_025C_1v80"))
    if dividers < 1:
        raise StructureError("a ring needs at least one divider stage before its OUT pin")
    for k in range(1, dividers + 1):
        insts += [Inst(f"div{k}", "dff_x1", {"CLK": f"c{k - 1}", "D": f"db{k}", "Q": f"c{k}"}),
                  Inst(f"divn{k}", "inv_x1", {"A": f"c{k}", "Y": f"db{k}"})]
        flow += [f"div{k}", f"divn{k}"]
    flow += _pad_driver(insts, f"c{dividers}", "OUT", "out")
    widths = {i.name: width(i.cell) for i in insts}
    target = max(36.0, sum(widths[n] for n in flow[: flow.index("rd") + 1]))
    d = Design(name, "ro", insts, _rows(flow, widths, target), {"EN": "input", "OUT": "output"},
               pad_decap=False)
    d.meta = {"cell": cell, "stages": stages, "dividers": dividers, "ternary": tern, "kick": kick,
              "held": held, "ring_nodes": [f"n{k}" for k in range(stages + 1)], "tap": last, "loop": loop,
              "divided": [f"c{k}" for k in range(dividers + 1)],
              "enable": "EN = 1 runs the ring; EN = 0 stops it in a defined state (" + held + ")"}
    return d


# cell width per chain row, um: with its tap groups a row stays inside the macro's width (set by
# the array, 248 um), so a chain fills few full rows instead of many rows padded with decap
# (40 rows of 248 um for 32 sti_subrail stages at 40 um per row: 2432 decaps, more than ngspice
# could even parse in 10 minutes)
CHAIN_ROW_UM = 160.0


def chain(cell: str, taps: int, per_tap: int | None = None, name: str | None = None) -> Design:
    require(cell, f"chain of {cell}")
    if taps < 1:
        raise StructureError("a chain needs at least one tap")
    inv = inverting(cell) if not cells.get(cell).family == "shifters" else False
    tern = is_ternary(cell)
    # four stages per tap for a binary inverter, two for a ternary one (a few ns per stage)
    per_tap = per_tap or (4 if inv and not tern else 2)
    name = name or f"chain_{cell}_{taps}"
    insts: list[Inst] = []
    en_s, enb_s = _enable_ties(insts, cell)
    flow = [i.name for i in insts]
    k = 0
    for t in range(1, taps + 1):
        for _ in range(per_tap):
            k += 1
            insts.append(Inst(f"s{k}", cell, stage_conn(cell, "IN" if k == 1 else f"n{k - 1}", f"n{k}", en_s, enb_s)))
            flow.append(f"s{k}")
        insts.append(Inst(f"t{t}", "inv_x1", {"A": f"n{k}", "Y": f"tb{t}"}))
        flow.append(f"t{t}")
        flow += _pad_driver(insts, f"tb{t}", f"TAP{t}", f"tap{t}")
    widths = {i.name: width(i.cell) for i in insts}
    ports = {"IN": "input"} | {f"TAP{t}": "output" for t in range(1, taps + 1)}
    rows = _rows(flow, widths, CHAIN_ROW_UM)
    if len(rows) < 2:
        # one row has only its two margin channels to bring the taps to the left edge: take two
        rows = _rows(flow, widths, sum(widths.values()) / 2 + max(widths.values()))
    d = Design(name, "chain", insts, rows, ports)
    d.meta = {"cell": cell, "taps": taps, "per_tap": per_tap, "stages": k, "ternary": tern,
              "tap_nodes": [f"n{per_tap * t}" for t in range(1, taps + 1)],
              "inverting": inv}
    return d


def _and_tree(insts: list[Inst], lits: list[str], out: str, tag: str, inv_lits: dict[str, str]) -> None:
    """out = AND of the literals (nets), from NAND2/NOR2/inverters. inv_lits maps a literal to
    its complement net (every literal has one: address bits and their inverses)."""
    n = len(lits)
    if n == 1:
        insts += [Inst(f"{tag}_i0", "inv_x1", {"A": inv_lits[lits[0]], "Y": out})]
    elif n == 2:
        insts.append(Inst(f"{tag}_nor", "nor2_x1", {"A": inv_lits[lits[0]], "B": inv_lits[lits[1]], "Y": out}))
    elif n == 3:
        insts += [Inst(f"{tag}_nand", "nand2_x1", {"A": lits[0], "B": lits[1], "Y": f"{tag}_x"}),
                  Inst(f"{tag}_nor", "nor2_x1", {"A": f"{tag}_x", "B": inv_lits[lits[2]], "Y": out})]
    elif n == 4:
        insts += [Inst(f"{tag}_nand0", "nand2_x1", {"A": lits[0], "B": lits[1], "Y": f"{tag}_x0"}),
                  Inst(f"{tag}_nand1", "nand2_x1", {"A": lits[2], "B": lits[3], "Y": f"{tag}_x1"}),
                  Inst(f"{tag}_nor", "nor2_x1", {"A": f"{tag}_x0", "B": f"{tag}_x1", "Y": out})]
    else:
        raise StructureError("decoders take at most 4 address bits (16 rows or columns)")


def _decoder(insts: list[Inst], n: int, addr: str, line: str, lineb: str, tag: str) -> tuple[list[str], list[str]]:
    """n lines from log2(n) address bits addr0..: line_k (and lineb_k = not line_k)."""
    bits = max(1, int(math.log2(n)))
    inv_lits: dict[str, str] = {}
    for b in range(bits):
        a, ab = f"{addr}{b}", f"{addr}{b}_n"
        insts.append(Inst(f"{tag}_ai{b}", "inv_x1", {"A": a, "Y": ab}))
        inv_lits[a], inv_lits[ab] = ab, a
    lines, linesb = [], []
    for k in range(n):
        lits = [f"{addr}{b}" if (k >> b) & 1 else f"{addr}{b}_n" for b in range(bits)]
        _and_tree(insts, lits, f"{line}{k}", f"{tag}{k}", inv_lits)
        insts.append(Inst(f"{tag}{k}_b", "inv_x1", {"A": f"{line}{k}", "Y": f"{lineb}{k}"}))
        lines.append(f"{line}{k}")
        linesb.append(f"{lineb}{k}")
    return lines, linesb


def array(rows: int, cols: int, cell: str = "inv_x1", name: str | None = None) -> Design:
    require(cell, f"array of {cell}")
    for n, what in ((rows, "rows"), (cols, "cols")):
        if n < 2 or n & (n - 1) or n > 16:
            raise StructureError(f"--{what} must be a power of two from 2 to 16, not {n}")
    c = cells.get(cell)
    if "A" not in c.pins or "Y" not in c.pins:
        raise StructureError(f"array cells need an A input and a Y output ({cell} has {sorted(c.pins)})")
    name = name or f"array_{cell}_{rows}x{cols}"
    insts: list[Inst] = []
    en_s, enb_s = _enable_ties(insts, cell)
    ties = [i.name for i in insts]
    dec_r: list[Inst] = []
    _decoder(dec_r, rows, "RA", "rs", "rsb", "rdec")
    dec_c: list[Inst] = []
    _decoder(dec_c, cols, "CA", "cs", "csb", "cdec")
    insts += dec_r + dec_c
    grid_rows: list[list[str]] = []
    for r in range(rows):
        rown = []
        for k in range(cols):
            line = "INA" if (r + k) % 2 == 0 else "INB"      # checkerboard on the input bus
            conn = stage_conn(cell, line, f"y{r}_{k}", en_s, enb_s)
            insts += [Inst(f"c{r}_{k}", cell, conn),
                      Inst(f"g{r}_{k}", "tgate", {"A": f"y{r}_{k}", "EN": f"rs{r}", "ENB": f"rsb{r}", "Y": f"col{k}"})]
            rown += [f"c{r}_{k}", f"g{r}_{k}"]
        grid_rows.append(rown)
    colg = []
    for k in range(cols):
        insts.append(Inst(f"cg{k}", "tgate", {"A": f"col{k}", "EN": f"cs{k}", "ENB": f"csb{k}", "Y": "OUT"}))
        colg.append(f"cg{k}")
    widths = {i.name: width(i.cell) + 2 * 0.46 for i in insts}
    target = max(sum(widths[n] for n in r) for r in grid_rows)
    plan = _rows(ties + [i.name for i in dec_r], widths, target) + grid_rows + \
        _rows([i.name for i in dec_c] + colg, widths, target)
    ports = {"INA": "input", "INB": "input", "OUT": "output"} | {f"RA{b}": "input" for b in range(int(math.log2(rows)))} | \
        {f"CA{b}": "input" for b in range(int(math.log2(cols)))}
    d = Design(name, "array", insts, plan, ports, channel=4.08, spread=2)
    d.meta = {"cell": cell, "rows": rows, "cols": cols, "ternary": is_ternary(cell),
              "row_bits": int(math.log2(rows)), "col_bits": int(math.log2(cols))}
    return d
