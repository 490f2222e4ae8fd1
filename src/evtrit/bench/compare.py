"""Our binary cells beside the nearest sky130_fd_sc_hd cells, through one bench.

    python -m evtrit.bench.compare [--corners tt,ss] [-j N] [--out reports/compare.md]

Both sides go through the same flow: our cell is built from source, the kit cell is read from
``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds`` at run time (gdstk writes
that one cell, under its own kit name, to a temporary GDS in the build directory, never into the
repository), and both are extracted by the same Magic flow (``verify/extract.py``, R and C).
One ngspice session per pair and corner holds both sides (the kit's combined model library,
``.option method=gear reltol=1e-4 gmin=1e-15``); every measurement is its own copy of the
extracted cell with its own supply sources, so one ``op`` and one ``tran`` give every number.

The bench (printed in the report):
* Kit cells: VPB tied to VPWR, VNB to VGND. Ours: VDD, VSS and VMID (VMID at VDD/2).
* Input: a linear ramp from an ideal source, 20-80% transition ``SLEW_NS`` (full ramp SLEW/0.6).
  Side inputs are held at their non-controlling level (NAND: 1, NOR: 0, isolation: A = 1 for
  the enable arc, enable off for the A arc).
* Loads: FO4 = four real copies of the same extracted cell on the output (their input under test
  driven by the output, side inputs non-controlling, their outputs open, powered by separate
  supplies); and a 15 fF capacitor. Level shifters get the 15 fF load only.
* Delay: 50% of the input swing to 50% of the output swing; transition: 20% to 80% of the
  output swing (the kit Liberty's thresholds). The worst (largest) value over the arcs of every
  input pin is reported.
* Input capacitance: the charge drawn from the input source over one input edge (15 fF copy,
  Miller charge included) / the input swing, mean of rise and fall, largest over the pins.
* Switching energy per output transition: energy from all supplies of the copy (VDD and VMID, or
  VPWR and the low supply of a shifter) over the edge window minus its static power times the
  window, mean of the rising and falling output and over the input pins' arcs. At FO4 this
  includes charging the fan-out; at 15 fF the load's C*VDD^2 on the rising edge is subtracted
  (internal energy). The window ends only once the output is within 0.5% of VDD of its rail
  (else it is doubled and the session re-run); static power comes from the ``op`` copy of the
  final input state.
* Leakage: ``op`` with gmin 1e-15, one copy per input state, static power = -sum(V_s * I_s),
  mean over the input states (device leakage only: Magic extracts no junction diodes). The op
  also checks each side's function at every state: a pair whose sides do not compute the
  stated function is an error, not a number.
* Area: our sites x 0.46 um x 5.44 um; the kit's SIZE in its LEF (unithd rows 2.72 um high,
  level shifters 5.44 um).

Integration: ``run(corners, jobs, pairs, root, out)`` is the entry point (``main(argv)`` for the
command line); it returns the data and writes ``reports/compare.md``.
"""
from __future__ import annotations

import argparse
import itertools
import json
import math
import os
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from .. import cells, pdk
from ..verify import spice
from ..verify.run import ToolError
from ..charlib.waves import crossing, integral, read_wrdata, value_at
from .levels import rails

KIT_LIB, KIT_GDS, KIT_LEF = pdk.KIT_LIB, pdk.KIT_GDS, pdk.KIT_LEF
SLEW_NS = 0.04              # input ramp 20-80%
LOAD_FF = 15.0              # fixed load
FANOUT = 4
SETTLE = 0.005             # an edge window ends with the output within 0.5% of VDD of its rail
TMAX_PS = 5                 # largest time step of the tran (ps)
ROOT = Path(__file__).resolve().parents[3]
BUILD = Path(os.environ.get("EVTRIT_BUILD", "build"))
REPORT = ROOT / "reports" / "compare.md"


class CompareError(RuntimeError):
    pass


# ---- the pairs ---------------------------------------------------------------------------------
@dataclass(frozen=True)
class Pair:
    ours: str
    kit: str                          # kit cell without the library prefix
    inputs: tuple                     # logical input pins (our names)
    func: Callable                    # {pin: 0/1} -> output 0/1
    kit_pins: dict = field(default_factory=dict)     # our pin name -> kit pin name (default same)
    shifter: bool = False             # input from a lower domain; 15 fF load only
    note: str = ""

    @property
    def kit_cell(self) -> str:
        return f"{KIT_LIB}__{self.kit}"


def _inv(v): return 1 - v["A"]
def _buf(v): return v["A"]
def _nand(v): return 1 - (v["A"] & v["B"])
def _nor(v): return 1 - (v["A"] | v["B"])
def _iso(v): return v["A"] & (1 - v["EN"])


_LS = "the kit's low-to-high level shifter with its low supply at VMID, input 0..VMID"
PAIRS = [
    Pair("inv_x1", "inv_1", ("A",), _inv, {"Y": "Y"}),
    Pair("inv_x4", "inv_4", ("A",), _inv, {"Y": "Y"}),
    Pair("inv_x8", "inv_8", ("A",), _inv, {"Y": "Y"}),
    Pair("inv_x16", "inv_16", ("A",), _inv, {"Y": "Y"}),
    Pair("buf_x4", "buf_4", ("A",), _buf, {"Y": "X"}),
    Pair("buf_x8", "buf_8", ("A",), _buf, {"Y": "X"}),
    Pair("nand2_x1", "nand2_1", ("A", "B"), _nand, {"Y": "Y"}),
    Pair("nor2_x1", "nor2_1", ("A", "B"), _nor, {"Y": "Y"}),
    Pair("iso_clamplo", "lpflow_inputiso0p_1", ("A", "EN"), _iso, {"EN": "SLEEP", "Y": "X"},
         note="kit X = A & !SLEEP, ours Y = A & !EN"),
    Pair("ls_lo2full", "lpflow_lsbuf_lh_isowell_tap_1", ("A",), _buf, {"Y": "X"}, shifter=True, note=_LS),
    Pair("ls_hi2full", "lpflow_lsbuf_lh_hl_isowell_tap_1", ("A",), _buf, {"Y": "X"}, shifter=True,
         note="the kit has no shifter from a [VMID, VDD] input; " + _LS),
    Pair("ls_dcvs", "lpflow_lsbuf_lh_isowell_tap_1", ("A",), _buf, {"Y": "X"}, shifter=True, note=_LS),
]
KIT_LOW_SUPPLY = ("LOWLVPWR", "VPWRIN")


def pair(name: str) -> Pair:
    for p in PAIRS:
        if name in (p.ours, p.kit):
            return p
    raise KeyError(f"no comparison pair for {name!r}")


# ---- the two sides -----------------------------------------------------------------------------
@dataclass
class Side:
    """One extracted cell as the bench drives it."""
    label: str                 # "ours" / "kit"
    cell: str                  # subckt name
    pex: str
    ports: list
    pins: dict                 # logical pin -> port
    supplies: dict             # port -> "vdd" / "gnd" / "vmid" (vmid: our VMID, a shifter's low supply)
    in_levels: dict            # logical input -> (lo role, hi role)
    area: float
    devices: dict              # {"n": [(w, l, nf)...], "p": [...]}


def _devices(lvs: Path) -> dict:
    import re
    out = {"n": [], "p": []}
    text = re.sub(r"\n\+", " ", Path(lvs).read_text())
    for ln in text.splitlines():
        if not ln.startswith("X"):
            continue
        m = re.search(r"sky130_fd_pr__([np])fet\S*", ln)
        w = re.search(r"\bw=([\d.e+-]+)", ln)
        l_ = re.search(r"\bl=([\d.e+-]+)", ln)
        if m and w and l_:
            out[m.group(1)].append((float(w.group(1)), float(l_.group(1))))
    return out


def kit_size(cell: str) -> tuple[float, float]:
    """SIZE of a kit cell from the kit's LEF (read at run time)."""
    import re
    text = pdk.ref_file(KIT_LEF).read_text()
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.M | re.S)
    if not m:
        raise CompareError(f"{cell}: no SIZE in the kit LEF")
    return float(m.group(1)), float(m.group(2))


def kit_cell_gds(cell: str, dest: Path) -> tuple[Path, float]:
    """Write the kit cell (under its kit name, with its dependencies) to a temporary GDS read from
    $PDK_ROOT at run time; return the path and the cell's area (um2, from the kit LEF's SIZE)."""
    import gdstk
    src = pdk.ref_file(KIT_GDS)
    lib = gdstk.read_gds(str(src))
    found = {c.name: c for c in lib.cells}
    if cell not in found:
        raise CompareError(f"{cell} is not in {src}")
    c = found[cell]
    w, h = kit_size(cell)
    out = gdstk.Library(name="kitref", unit=lib.unit, precision=lib.precision)
    out.add(c, *c.dependencies(True))
    dest.parent.mkdir(parents=True, exist_ok=True)
    out.write_gds(str(dest))
    return dest, round(w * h, 4)


def extract_pair(p: Pair, root: Path) -> dict:
    """Build/extract both sides of a pair (one process); returns JSON-able Side fields."""
    from .. import template as T
    from ..verify import extract
    d = (root / p.ours).resolve()
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    t0 = time.time()
    c = cells.get(p.ours)
    b = c.build()
    gds = d / "ours" / f"{p.ours}.gds"
    gds.parent.mkdir(parents=True)
    b.cell.write_gds(gds)
    ex = extract.extract(gds, p.ours, d / "ours" / "ext")
    pins = {q: q for q in p.inputs} | {"Y": "Y"}
    ours = dict(label="ours", cell=p.ours, pex=str(ex.pex_spice), ports=ex.ports, pins=pins,
                supplies={"VDD": "vdd", "VSS": "gnd", "VMID": "vmid"},
                in_levels={q: _roles(rails(c, q)) for q in p.inputs},
                area=round(b.spec.sites * T.SITE * T.HEIGHT, 4), devices=_devices(ex.lvs_spice))
    kgds, karea = kit_cell_gds(p.kit_cell, d / "kit" / f"{p.kit_cell}.gds")
    kx = extract.extract(kgds, p.kit_cell, d / "kit" / "ext")
    kpins = {q: p.kit_pins.get(q, q) for q in list(p.inputs) + ["Y"]}
    sup = {"VPWR": "vdd", "VPB": "vdd", "VGND": "gnd", "VNB": "gnd"}
    sup.update({s: "vmid" for s in KIT_LOW_SUPPLY})
    missing = [q for q in kpins.values() if q not in kx.ports]
    if missing:
        raise CompareError(f"{p.kit_cell}: extracted ports {kx.ports} lack {missing}")
    kit = dict(label="kit", cell=p.kit_cell, pex=str(kx.pex_spice), ports=kx.ports, pins=kpins,
               supplies={s: r for s, r in sup.items() if s in kx.ports},
               in_levels={q: ("gnd", "vmid" if p.shifter else "vdd") for q in p.inputs},
               area=karea, devices=_devices(kx.lvs_spice))
    return {"pair": p.ours, "ours": ours, "kit": kit, "extract_s": round(time.time() - t0, 2)}


def _roles(r: tuple) -> tuple:
    return tuple({"VSS": "gnd", "VMID": "vmid", "VDD": "vdd"}[x] for x in r)


# ---- the deck ----------------------------------------------------------------------------------
def _volts(role: str, corner) -> float:
    return {"gnd": 0.0, "vmid": corner.vmid, "vdd": corner.vdd}[role]


def arcs(p: Pair) -> list[tuple[str, dict]]:
    """(pin, side inputs) for each input pin: the first side vector under which the pin toggles
    the output (non-controlling side inputs)."""
    out = []
    for pin in p.inputs:
        others = [q for q in p.inputs if q != pin]
        for vals in itertools.product((1, 0), repeat=len(others)):
            side = dict(zip(others, vals))
            if p.func(side | {pin: 0}) != p.func(side | {pin: 1}):
                out.append((pin, side))
                break
    return out


def deck(p: Pair, sides: list[Side], corner, half_ns: float) -> tuple[str, list]:
    L = [f"* evtrit compare: {p.ours} vs {p.kit_cell} at {corner.name}", spice.header(corner, power=True)]
    for s in sides:
        L.append(f".include {s.pex}")
    L += [f"VVDDS VDDS 0 {corner.vdd:g}", f"VVMIDS VMIDS 0 {corner.vmid:g}"]
    shared = {"gnd": "0", "vdd": "VDDS", "vmid": "VMIDS"}
    copies = []

    def inst(s: Side, tag: str, sig: dict, own: bool):
        """A copy; sig maps logical pins to nodes; own supplies (sources per copy) or shared."""
        conn = {}
        for port, role in s.supplies.items():
            if role == "gnd" or not own:
                conn[port] = shared[role]
            else:
                node = f"{role}_{tag}"
                if node not in conn.values():
                    L.append(f"V{role}_{tag} {node} 0 {_volts(role, corner):g}")
                conn[port] = node
        for q, node in sig.items():
            conn[s.pins[q]] = node
        # an input our cell takes as the complement of another (ls_dcvs: B = not A) gets its
        # own source, the mirror image of that input's level or ramp
        if s.label == "ours":
            for q, of in cells.get(p.ours).complement.items():
                if q in conn or of not in sig:
                    continue
                lo, hi = (_volts(x, corner) for x in s.in_levels[of])
                node = sig[of]
                if node in shared.values():
                    conn[q] = shared[s.in_levels[of][0]] if node == shared[s.in_levels[of][1]] else \
                        shared[s.in_levels[of][1]]
                else:
                    L.append(f"E{q}_{tag} {q.lower()}n_{tag} 0 VOL='{lo + hi:g} - v({node})'")
                    conn[q] = f"{q.lower()}n_{tag}"
        L.append(spice.instance(tag, s.cell, s.ports, conn).rstrip())

    def level_node(s: Side, q: str, v: int) -> str:
        return shared[s.in_levels[q][v]]

    t_edge = 0.05
    r = SLEW_NS / 0.6
    for si, s in enumerate(sides):
        for k, vec in enumerate(itertools.product((0, 1), repeat=len(p.inputs))):
            v = dict(zip(p.inputs, vec))
            tag = f"s{si}_l{k}"
            inst(s, tag, {q: level_node(s, q, v[q]) for q in p.inputs} | {"Y": f"o_{tag}"}, True)
            copies.append({"kind": "leak", "side": si, "tag": tag, "vec": v, "out": p.func(v)})
        for pin, side in arcs(p):
            lo, hi = (_volts(x, corner) for x in s.in_levels[pin])
            for load in (("15f",) if p.shifter else ("fo4", "15f")):
                tag = f"s{si}_{pin}_{load}".lower()
                t2 = t_edge + half_ns
                L.append(f"Vin_{tag} in_{tag} 0 PWL(0 {lo:g} {t_edge:g}n {lo:g} {t_edge + r:.6g}n {hi:g} "
                         f"{t2:.6g}n {hi:g} {t2 + r:.6g}n {lo:g})")
                sig = {q: level_node(s, q, side[q]) for q in side} | {pin: f"in_{tag}", "Y": f"o_{tag}"}
                inst(s, tag, sig, True)
                if load == "15f":
                    L.append(f"C_{tag} o_{tag} 0 {LOAD_FF:g}f")
                else:
                    for j in range(FANOUT):
                        lsig = {q: level_node(s, q, side[q]) for q in side} | {pin: f"o_{tag}",
                                                                              "Y": f"o_{tag}_f{j}"}
                        inst(s, f"{tag}_f{j}", lsig, False)
                copies.append({"kind": "arc", "side": si, "tag": tag, "pin": pin, "load": load, "side_in": side,
                               "in": (lo, hi), "y0": p.func(side | {pin: 0}),
                               "roles": sorted({r_ for r_ in s.supplies.values() if r_ != "gnd"})})
    tstop = t_edge + 2 * half_ns
    leak = " ".join(f"v(o_{c['tag']})" + "".join(f" i(v{r_}_{c['tag']})" for r_ in _own_roles(sides[c['side']]))
                    for c in copies if c["kind"] == "leak")
    vecs = []
    for c in copies:
        if c["kind"] == "arc":
            vecs += [f"v(in_{c['tag']})", f"i(vin_{c['tag']})", f"v(o_{c['tag']})"]
            vecs += [f"i(v{r_}_{c['tag']})" for r_ in c["roles"]]
    ctrl = (".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=10\nop\n"
            f"print {leak}\n"
            f"tran 1p {tstop:.6g}n 0 {TMAX_PS:g}p\n"
            f"wrdata compare_{corner.lib}.data {' '.join(vecs)}\n.endc\n.end\n")
    return "\n".join(L) + "\n" + ctrl, copies


def _own_roles(s: Side) -> list[str]:
    return sorted({r for r in s.supplies.values() if r != "gnd"})


# ---- measuring ---------------------------------------------------------------------------------
def _edge(t, vin, vout, t_in, vi: tuple, vo: tuple) -> dict | None:
    (ia, ib), (oa, ob) = vi, vo
    t_in50 = crossing(t, vin, (ia + ib) / 2, t_in - 1e-12, ib > ia)
    up = ob > oa
    lv = lambda f: oa + f * (ob - oa)  # noqa: E731
    t50 = crossing(t, vout, lv(0.5), t_in, up)
    t20 = crossing(t, vout, lv(0.2), t_in, up)
    t80 = crossing(t, vout, lv(0.8), t20 if t20 is not None else t_in, up)
    if None in (t_in50, t50, t20, t80):
        return None
    return {"delay": t50 - t_in50, "slew": t80 - t20}


def measure(p: Pair, sides: list[Side], corner, copies, data: dict, ops: dict, half_ns: float) -> dict:
    vdd = corner.vdd
    res = {s.label: {"area_um2": s.area, "leak": [], "arcs": {}} for s in sides}
    bad = []
    static = {}
    for c in copies:
        if c["kind"] != "leak":
            continue
        s = sides[c["side"]]
        v = ops.get(f"v(o_{c['tag']})")
        if v is None:
            raise CompareError(f"{p.ours}: no operating point for {c['tag']}")
        want = vdd * c["out"]
        if abs(v - want) > 0.1 * vdd:
            bad.append(f"{s.label} {s.cell} at {c['vec']}: output {v:.3f} V, expected {want:.2f} V")
        pw = -sum(_volts(r, corner) * ops[f"i(v{r}_{c['tag']})"] for r in _own_roles(s))
        res[s.label]["leak"].append(pw)
        static[(c["side"], tuple(sorted(c["vec"].items())))] = pw
    if bad:
        raise CompareError(f"{p.ours} vs {p.kit_cell} at {corner.name}: function differs: " + "; ".join(bad))
    t = data["time"]
    t_edge = 0.05e-9
    half = half_ns * 1e-9
    unsettled = []
    for c in copies:
        if c["kind"] != "arc":
            continue
        s = sides[c["side"]]
        tag = c["tag"]
        vin, vout, iin = data[f"v(in_{tag})"], data[f"v(o_{tag})"], data[f"i(vin_{tag})"]
        lo, hi = c["in"]
        y0 = c["y0"] * vdd
        y1 = vdd - y0
        a = res[s.label]["arcs"].setdefault(f"{c['pin']}_{c['load']}", {})
        for k, (t0, vi, vo) in enumerate(((t_edge, (lo, hi), (y0, y1)), (t_edge + half, (hi, lo), (y1, y0)))):
            t1 = t0 + half
            a[f"cin_{'rise' if vi[1] > vi[0] else 'fall'}"] = abs(integral(t, iin, t0, t1)) / abs(hi - lo)
            if abs(value_at(t, vout, t1 - 1e-12) - vo[1]) > SETTLE * vdd:
                unsettled.append(f"{s.label} {tag} edge {k}")
                continue
            m = _edge(t, vin, vout, t0, vi, vo)
            if m is None:
                unsettled.append(f"{s.label} {tag} edge {k}")
                continue
            rising = vo[1] > vo[0]
            d = "rise" if rising else "fall"
            a[f"tp_{d}"] = m["delay"]
            a[f"slew_{d}"] = m["slew"]
            final = tuple(sorted((c["side_in"] | {c["pin"]: 1 - k}).items()))
            e = -static[(c["side"], final)] * (t1 - t0)       # minus the static power of the final state
            for r in c["roles"]:
                e += -_volts(r, corner) * integral(t, data[f"i(v{r}_{tag})"], t0, t1)
            if c["load"] == "15f" and rising:
                e -= LOAD_FF * 1e-15 * vdd * vdd
            a[f"e_{d}"] = e
    return {"res": res, "unsettled": unsettled}


def summarize(p: Pair, res: dict) -> dict:
    """The reported numbers of one side: worst delays/slews over arcs, per load."""
    out = {"area_um2": res["area_um2"], "leak_W": sum(res["leak"]) / len(res["leak"])}
    pins = sorted({k.rsplit("_", 1)[0] for k in res["arcs"]})
    out["cin_F"] = max((res["arcs"][f"{q}_15f"]["cin_rise"] + res["arcs"][f"{q}_15f"]["cin_fall"]) / 2
                       for q in pins)
    for load in ("fo4", "15f"):
        arcs_ = [v for k, v in res["arcs"].items() if k.endswith("_" + load)]
        if not arcs_:
            continue
        # a value missing from any arc (an edge that never completed: level shifters only) is None
        for m in ("tp_rise", "tp_fall", "slew_rise", "slew_fall"):
            vals = [a.get(m) for a in arcs_]
            out[f"{m}_{load}"] = None if None in vals else max(vals)
        # energy: mean of output rise and fall, mean over the input pins' arcs
        es = [a.get(k) for a in arcs_ for k in ("e_rise", "e_fall")]
        out[f"e_{load}"] = None if None in es else sum(es) / len(es)
    return out


def short_resistors(pex: str, nets: tuple, out: Path) -> str:
    """A copy of a parasitic netlist with the resistors of ``nets`` shorted (1 mohm): a diagnostic
    (how much of a difference comes from the resistance of those nets), never the reported bench."""
    import re
    text = Path(pex).read_text()
    want = {n.lower() for n in nets}

    def rep(m):
        return f"{m.group(1)} 0.001" if m.group(2).split(".")[0].lower() in want else m.group(0)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(re.sub(r"^(R\S+ (\S+) \S+) (\S+)", rep, text, flags=re.M))
    return str(out)


def simulate(p: Pair, ext: dict, corner_key: str, root: Path, short: tuple = ()) -> dict:
    corner = spice.corner(corner_key)
    if short:
        ext = dict(ext, ours=dict(ext["ours"], pex=short_resistors(
            ext["ours"]["pex"], short, root / p.ours / "short" / Path(ext["ours"]["pex"]).name)))
    # one thread per ngspice (the pool gives the parallelism; OpenMP threads only oversubscribe)
    os.environ["OMP_NUM_THREADS"] = "1"
    sides = [Side(**ext["ours"]), Side(**ext["kit"])]
    wd = (root / p.ours / f"sim_{corner.lib}").resolve()
    wd.mkdir(parents=True, exist_ok=True)
    half = 1.0 if corner.lib == "tt" else 2.0
    t0 = time.time()
    # the window doubles until every edge settles: 3 tries (1, 2, 4 ns at tt), 4 for the
    # shifters, whose sub-rail edges take nanoseconds
    for _ in range(4 if p.shifter else 3):
        text, copies = deck(p, sides, corner, half)
        data_f = wd / f"compare_{corner.lib}.data"
        data_f.unlink(missing_ok=True)
        ops, _log = spice.run_deck(text, wd, f"compare_{corner.lib}")
        m = measure(p, sides, corner, copies, read_wrdata(data_f), ops, half)
        if not m["unsettled"]:
            break
        half *= 2
    else:
        if not p.shifter:
            raise CompareError(f"{p.ours} at {corner.name}: outputs never settle: {m['unsettled'][:4]}")
        half /= 2     # a shifter that does not switch within the longest window is reported so
    out = {"pair": p.ours, "kit_cell": p.kit_cell, "corner": corner.name, "half_ns": half,
           "unsettled": m["unsettled"],
           "seconds": round(time.time() - t0, 2), "raw": m["res"]}
    for s in sides:
        out[s.label] = summarize(p, m["res"][s.label])
        out[s.label]["devices"] = s.devices
    return out


# ---- the run -----------------------------------------------------------------------------------
def _available(p: Pair) -> str | None:
    """None if both sides exist, else why the pair is skipped."""
    try:
        cells.get(p.ours)
    except KeyError:
        return f"`{p.ours}` is not in the library yet"
    return None


def run(corners=("tt", "ss"), jobs: int | None = None, pairs: list[str] | None = None,
        root: Path | None = None, out: Path | None = REPORT, quiet: bool = False,
        short: tuple = ()) -> dict:
    """The whole comparison: extract every pair, simulate every (pair, corner) in a process pool,
    write the report to ``out`` (None: no report); returns the data. ``short``: diagnostic only,
    the resistors of these nets of OUR side are shorted (see short_resistors)."""
    jobs = jobs or max(1, os.cpu_count() or 2)
    root = Path(root or BUILD / "compare").resolve()
    root.mkdir(parents=True, exist_ok=True)
    say = (lambda *a: None) if quiet else (lambda *a: print(*a, flush=True))  # noqa: E731
    todo = [p for p in PAIRS if pairs is None or p.ours in pairs or p.kit in pairs]
    skipped = {p.ours: why for p in todo if (why := _available(p))}
    todo = [p for p in todo if p.ours not in skipped]
    for n, why in skipped.items():
        say(f"skip {n}: {why}")
    t0 = time.time()
    exts, results = {}, {}
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        futs = {ex.submit(extract_pair, p, root): p for p in todo}
        for k, f in enumerate(as_completed(futs), 1):
            p = futs[f]
            exts[p.ours] = f.result()
            say(f"[extract {k}/{len(todo)} {time.time() - t0:6.1f}s] {p.ours} / {p.kit_cell}")
        futs = {ex.submit(simulate, p, exts[p.ours], k, root, tuple(short)): (p, k) for p in todo for k in corners}
        for n, f in enumerate(as_completed(futs), 1):
            p, k = futs[f]
            r = f.result()
            results[(p.ours, r["corner"])] = r
            say(f"[sim {n}/{len(futs)} {time.time() - t0:6.1f}s] {p.ours} vs {p.kit} at {r['corner']}: "
                f"{r['seconds']:.1f}s")
    cnames = [spice.corner(k).name for k in corners]
    data = {"corners": cnames, "short": list(short), "skipped": skipped, "seconds": round(time.time() - t0, 1),
            "jobs": jobs, "pairs": [p.ours for p in todo],
            "results": {f"{a}@{b}": v for (a, b), v in results.items()}}
    (root / "compare.json").write_text(json.dumps(data, indent=1, sort_keys=True))
    if out is not None:
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        Path(out).write_text(report(data))
        say(f"wrote {out}")
    return data


# ---- the report --------------------------------------------------------------------------------
METRICS = [  # key, title, unit scale, unit, lower is better
    ("area_um2", "Area", 1, "um²"),
    ("cin_F", "Input capacitance (largest pin)", 1e15, "fF"),
    ("tp_rise_fo4", "Delay, output rising, FO4", 1e12, "ps"),
    ("tp_fall_fo4", "Delay, output falling, FO4", 1e12, "ps"),
    ("slew_rise_fo4", "Output rise transition 20-80%, FO4", 1e12, "ps"),
    ("slew_fall_fo4", "Output fall transition 20-80%, FO4", 1e12, "ps"),
    ("tp_rise_15f", "Delay, output rising, 15 fF", 1e12, "ps"),
    ("tp_fall_15f", "Delay, output falling, 15 fF", 1e12, "ps"),
    ("slew_rise_15f", "Output rise transition 20-80%, 15 fF", 1e12, "ps"),
    ("slew_fall_15f", "Output fall transition 20-80%, 15 fF", 1e12, "ps"),
    ("e_fo4", "Switching energy per output transition, FO4 (incl. fan-out)", 1e15, "fJ"),
    ("e_15f", "Internal switching energy per output transition, 15 fF", 1e15, "fJ"),
    ("leak_W", "Leakage power (mean over input states)", 1e12, "pW"),
]


def _fmt(x: float) -> str:
    if x is None or (isinstance(x, float) and math.isnan(x)):
        return "–"
    a = abs(x)
    return f"{x:.0f}" if a >= 100 else f"{x:.1f}" if a >= 10 else f"{x:.2f}" if a >= 1 else f"{x:.3g}"


def _sc(x, sc):
    return None if x is None else x * sc


def _wsum(devs, kind):
    return sum(w for w, _l in devs.get(kind, []))


def report(data: dict) -> str:
    R = data["results"]
    cn = data["corners"]
    c0 = cn[0]
    pairs = [n for n in data["pairs"] if f"{n}@{c0}" in R]
    L = ["# evtrit binary cells beside sky130_fd_sc_hd",
         ""]
    if data.get("short"):
        L += [f"**DIAGNOSTIC RUN, not the comparison:** the resistors of our nets "
              f"{', '.join(data['short'])} are shorted.", ""]
    L += [
         "Generated by `python -m evtrit.bench.compare` (src/evtrit/bench/compare.py); edit the bench, not this file.",
         "",
         f"**Corners:** {', '.join(f'`{c}`' for c in cn)} (combined model library of SKY130A; "
         "tables show the first corner, the last column the ours/kit ratio at each corner).",
         "",
         "**Bench (identical for both sides):** each cell is extracted by the same Magic flow "
         "(`verify/extract.py`, R and C; the kit cell is read from `$PDK_ROOT` at run time and "
         "never stored here); one ngspice session per pair and corner holds both sides; "
         "`.option method=gear reltol=1e-4 gmin=1e-15`, time step <= "
         f"{TMAX_PS:g} ps. Kit VPB = VPWR, VNB = VGND; our VMID at VDD/2. Input: ideal linear "
         f"ramp, {SLEW_NS * 1e3:g} ps 20-80%. FO4: four real copies of the same extracted cell on "
         f"the output. 15 fF: a capacitor. Delay 50%-50%, transition 20-80% (the kit Liberty's "
         "thresholds), worst over the input pins (side inputs non-controlling). Input "
         "capacitance: charge from the input source over an input edge at 15 fF / swing (Miller "
         "included), mean of rise and fall. Energy: from all supplies of the copy over the edge "
         "window minus static, mean of output rise and fall and over the input pins' arcs; "
         "at 15 fF the load's C·VDD² is taken out. Leakage: `op` with gmin 1e-15, mean static "
         "power over all input states (channel and gate leakage of the devices: Magic extracts "
         "no well or diffusion junction diodes, on either side). "
         "Area: ours sites x 0.46 x 5.44 um, kit LEF SIZE (2.72 um high; level shifters 5.44 um).",
         ""]
    if data["skipped"]:
        L.append("**Not compared yet:** " + "; ".join(
            f"{n} (beside `{pair(n).kit_cell}`): {w}" for n, w in data["skipped"].items())
            + ". The pairs are defined in `PAIRS`; they run as soon as the cells are registered.")
        L.append("")
    if any(v.get("unsettled") for v in R.values()):
        L.append("`–` in a table: that edge did not complete within the longest window "
                 "(level shifters only; " + "; ".join(
                     f"{v['pair']} at {v['corner']}: {', '.join(v['unsettled'])}"
                     for v in R.values() if v.get("unsettled")) + ").")
        L.append("")
    L.append(f"Run: {data['seconds']:.0f} s wall on {data['jobs']} worker(s).")
    L.append("")
    for key, title, sc, unit in METRICS:
        rows = [n for n in pairs if key in R[f"{n}@{c0}"]["ours"]]
        if not rows:
            continue
        L.append(f"### {title} ({unit})")
        L.append("")
        hdr = f"| ours | kit | ours ({c0}) | kit ({c0}) | " + " | ".join(f"ratio {c}" for c in cn) + " |"
        L += [hdr, "|" + "---|" * (4 + len(cn))]
        for n in rows:
            r = R[f"{n}@{c0}"]
            ratios = []
            for c in cn:
                rc = R.get(f"{n}@{c}")
                if rc and rc["ours"].get(key) is not None and rc["kit"].get(key):
                    ratios.append(f"{rc['ours'][key] / rc['kit'][key]:.2f}")
                else:
                    ratios.append("–")
            L.append(f"| {n} | {r['kit_cell'].removeprefix(KIT_LIB + '__')} | {_fmt(_sc(r['ours'].get(key), sc))} | "
                     f"{_fmt(_sc(r['kit'].get(key), sc))} | " + " | ".join(ratios) + " |")
        L.append("")
    L += _why(data, pairs, c0)
    return "\n".join(L) + "\n"


def _why(data, pairs, c0) -> list[str]:
    """The findings, computed: where we lose at equal drive, and the measured reasons."""
    R = data["results"]
    L = ["## Where we lose, and why", ""]
    L.append("Transistor sizing of both sides (sum of drawn widths, um, from the extracted "
             "netlists) and the input capacitance they present:")
    L.append("")
    L.append("| pair | ours Wn / Wp | kit Wn / Wp | Cin ours / kit (fF) |")
    L.append("|---|---|---|---|")
    for n in pairs:
        r = R[f"{n}@{c0}"]
        o, k = r["ours"], r["kit"]
        L.append(f"| {n} / {r['kit_cell'].removeprefix(KIT_LIB + '__')} | {_wsum(o['devices'], 'n'):.2f} / "
                 f"{_wsum(o['devices'], 'p'):.2f} | {_wsum(k['devices'], 'n'):.2f} / "
                 f"{_wsum(k['devices'], 'p'):.2f} | {o['cin_F'] * 1e15:.2f} / {k['cin_F'] * 1e15:.2f} |")
    L.append("")
    for key, what in (("tp_rise_fo4", "FO4 rise delay"), ("tp_fall_fo4", "FO4 fall delay"),
                      ("e_fo4", "FO4 energy"), ("e_15f", "internal energy at 15 fF"),
                      ("leak_W", "leakage"), ("area_um2", "area")):
        lose = [(n, R[f"{n}@{c0}"]["ours"][key] / R[f"{n}@{c0}"]["kit"][key]) for n in pairs
                if R[f"{n}@{c0}"]["ours"].get(key) is not None and R[f"{n}@{c0}"]["kit"].get(key)]
        worse = [f"{n} {x:.2f}x" for n, x in lose if x > 1.05]
        better = [f"{n} {x:.2f}x" for n, x in lose if x < 0.95]
        L.append(f"* **{what}** at {c0}: worse (>5%) for {', '.join(worse) or 'none'}; "
                 f"better (by >5%) for {', '.join(better) or 'none'}.")
    L.append("")
    L += ANALYSIS
    return L


# Why we lose where we lose: kept with the code so that the report regenerates whole. It states
# causes, not numbers; the tables and the lists above are live from each run.
ANALYSIS: list[str] = [
    "**Area: the taller template.** Every evtrit cell is 5.44 um high and carries all three bands "
    "(VDD n-well, p band, isolated VMID n-well) plus two contact channels; a binary cell uses only "
    "the VDD band and the p band, so about half its height is idle. The kit's hd row is 2.72 um. "
    "Wide cells amortize it (inv_x16 least, the 1-site-wide logic cells most).",
    "",
    "**Delay and energy at equal drive** are within a few percent of the kit for the inverters, "
    "buffers, NAND2 and NOR2: the device widths are the kit's (table above) and every nFET source "
    "column has its own li1 strap to the VSS rail. (An earlier version collected the sources in "
    "one thin li1 run in the lower contact channel: about 1.3 kohm of extracted resistance in "
    "inv_x16 and a 1.66x FO4 fall delay; `python -m evtrit.bench.compare --short-r VSS` is the "
    "diagnostic that found it.)",
    "",
    "**iso_clamplo: a different topology.** Ours is Y = NOR(not A, EN), 6 devices, with the series "
    "pFET pair driving Y; the kit's inputiso0p is NAND + output inverter. We fall faster and spend "
    "less internal energy at 15 fF, but the rising output (series pFETs) is slower and EN's input "
    "capacitance higher. Widening the pull-up to the band's limit (1.7 um) was measured and is "
    "worse overall (more input capacitance and FO4 energy); the fix for the rising slew is the "
    "kit's structure (NAND2 + inverter), at two more devices.",
    "",
    "**Leakage** is equal or lower (mostly from the model bins of our wider fingers). It is "
    "device leakage only: Magic extracts no junction diodes on either side, so the junction of our "
    "isolated VMID well to the substrate is not in these numbers.",
    "",
    "**Level shifters.** The pairs ls_lo2full / ls_dcvs with `lpflow_lsbuf_lh_isowell_tap_1` and "
    "ls_hi2full with `lpflow_lsbuf_lh_hl_isowell_tap_1` use the kit's low supply at VMID, input "
    "0..VMID, 15 fF only. The kit's shifters are built for a low supply well above 0.9 V: edges "
    "that do not complete within the window are reported as `-`, not as an error.",
]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m evtrit.bench.compare",
                                 description="our binary cells beside the nearest sky130_fd_sc_hd cells")
    ap.add_argument("--corners", default="tt,ss", help="comma-separated (tt, ss); default tt,ss")
    ap.add_argument("--pairs", nargs="*", help="our cell names (default: every pair)")
    ap.add_argument("-j", "--jobs", type=int, default=int(os.environ.get("EVTRIT_JOBS", os.cpu_count() or 2)))
    ap.add_argument("--out", default=str(REPORT), help="Markdown report (default reports/compare.md)")
    ap.add_argument("--build", default=str(BUILD / "compare"))
    ap.add_argument("--short-r", default="", metavar="NETS",
                    help="diagnostic: short the resistors of these nets (comma-separated, e.g. VSS) "
                         "in OUR netlists; the report then goes to <build>/compare_short.md unless --out")
    a = ap.parse_args(argv)
    if (rc := pdk.refused("evtrit compare")):
        return rc
    short = tuple(x.strip() for x in a.short_r.split(",") if x.strip())
    if short and a.out == str(REPORT):
        a.out = str(Path(a.build) / "compare_short.md")
    try:
        run(tuple(x.strip() for x in a.corners.split(",") if x.strip()), a.jobs, a.pairs,
            Path(a.build), Path(a.out), short=short)
    except (CompareError, ToolError, pdk.PdkError) as e:
        print(f"evtrit compare: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
