"""The shuttle test-structure macro: every default structure, each verified and simulated on its
own, stacked into one macro with continuous power straps, its signal pins on the left edge and
its supply pins on the top and bottom edges; the macro's netlist, LEF and labelled floorplan;
and the sign-off of the whole macro (``verify``: Magic DRC full, the kit's KLayout deck, netgen
LVS against the netlist written from the descriptions).

Default structures (the ternary ones join as soon as their cells are in the library; until then
they are listed as pending, with the reason):

* ro_sti_subrail_5, ro_sti_5: 5-stage ternary rings (tgate kick out of the all-0 state)
* ro_<cell>_5 for every binary drive cell (inv_x1/x4/x8/x16, buf_x4/x8)
* chain_ls_lo2full_8, chain_sti_subrail_8, and chain_inv_x1_8 (binary reference)
* array_<cell>_4x8 (sti_subrail when it exists, inv_x1 until then)
* readout_pad_driver: the pad driver alone (calibrates the readout path on the bench)
"""
from __future__ import annotations

import json
import os
import pickle
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from .. import cells, pdk
from ..geom import Layout, snap, write_text
from . import RecordError, core, designs, load_record, run
from .core import SUPPLIES

MACRO = "evtrit_macro"
GAP = 0.0            # structures abut: each carries its own MARGIN channels
BINARY_DRIVE = ("inv_x1", "inv_x4", "inv_x8", "inv_x16", "buf_x4", "buf_x8")


def have(cell: str) -> bool:
    try:
        cells.get(cell)
        return True
    except KeyError:
        return False


def default_plan() -> tuple[list[core.Design], list[dict]]:
    """The macro's structures, and the ones pending (a cell not in the library yet)."""
    plan, pending = [], []

    def add(fn, *a, what: str, needs: tuple[str, ...]):
        miss = [c for c in needs if not have(c)]
        if miss:
            pending.append({"structure": what, "missing": miss, "why": "not in the library yet"})
            return
        try:
            plan.append(fn(*a))
        except core.StructureError as e:   # e.g. a new cell that does not build yet
            pending.append({"structure": what, "missing": list(needs), "why": str(e)})
    add(designs.ring, "sti_subrail", 5, what="ro_sti_subrail_5", needs=("sti_subrail",))
    add(designs.ring, "sti", 5, what="ro_sti_5", needs=("sti",))
    for c in BINARY_DRIVE:
        add(designs.ring, c, 5, what=f"ro_{c}_5", needs=(c,))
    add(designs.chain, "ls_lo2full", 8, what="chain_ls_lo2full_8", needs=("ls_lo2full",))
    add(designs.chain, "sti_subrail", 8, what="chain_sti_subrail_8", needs=("sti_subrail",))
    add(designs.chain, "inv_x1", 8, what="chain_inv_x1_8", needs=("inv_x1",))
    arr = "sti_subrail" if have("sti_subrail") else "inv_x1"
    add(designs.array, 4, 8, arr, what=f"array_{arr}_4x8", needs=(arr,))
    plan.append(run.readout_design())
    return plan, pending


def natural_width(d: core.Design) -> float:
    return core.place(d)[1]


def _reusable(d: core.Design, width: float, outdir: Path) -> tuple[dict, object] | None:
    """The record of an earlier run in this build directory, if it passed, was made by the same
    verification and bench code (run.bench_source) and its GDS is the same bytes as the
    structure built now from the current source (same cells, same router)."""
    try:
        rec = load_record(Path(outdir).resolve() / d.name / "result.json")
    except RecordError:      # none, or damaged: the structure is built and checked again
        return None
    gds = Path(rec.get("files", {}).get("gds", ""))
    if not rec.get("ok") or not gds.exists() or rec.get("bench_source") != run.bench_source():
        return None
    b = core.build(d, min_width=width)
    tmp = gds.with_suffix(".reuse.gds")
    try:
        b.layout.write_gds(tmp)
        same = tmp.read_bytes() == gds.read_bytes()
    finally:
        tmp.unlink(missing_ok=True)
    return (rec, b.layout) if same else None


def _one(args) -> tuple[dict, bytes]:
    d, width, outdir, corners, sims, reuse = args
    t = time.time()
    if reuse:
        old = _reusable(d, width, outdir)
        if old is not None:
            old[0]["times"]["worker"] = round(time.time() - t, 1)
            old[0]["reused"] = True
            return old[0], pickle.dumps(old[1])
    keep: dict = {}
    rec = run.run(d, outdir, corners=corners, min_width=width, sims=sims, keep=keep)
    rec["times"]["worker"] = round(time.time() - t, 1)
    return rec, pickle.dumps(keep.get("layout") if rec.get("files") else None)


def structures(outdir: Path, jobs: int, corners=run.CORNERS, sims: bool = True, only: list[str] | None = None,
               reuse: bool = False):
    """Build, verify and simulate every default structure in a process pool (printing
    progress); returns (records, layouts by name, pending, macro width)."""
    plan, pending = default_plan()
    if only:
        plan = [d for d in plan if d.name in only]
    width = max(natural_width(d) for d in plan)
    order = sorted(plan, key=lambda d: -len(d.insts))
    recs, lays = {}, {}
    t0 = time.time()
    print(f"macro: {len(plan)} structures ({len(pending)} pending), width {width:.2f} um, "
          f"{jobs} worker(s)", flush=True)
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = {ex.submit(_one, (d, width, outdir, corners, sims, reuse)): d for d in order}
        for i, f in enumerate(as_completed(futs), 1):
            n = futs[f].name
            try:
                rec, lay = f.result()
            except Exception as e:  # pragma: no cover - worker died
                rec, lay = {"name": n, "kind": futs[f].kind, "ok": False, "times": {},
                            "error": f"worker failed: {type(e).__name__}: {e}"}, pickle.dumps(None)
            recs[n] = rec
            lays[n] = pickle.loads(lay)
            st = "ok" if rec.get("ok") else "FAIL " + rec.get("error", _why(rec))
            print(f"[{i}/{len(plan)} {time.time() - t0:6.1f}s] {n}: {st} ({rec['times'].get('total')} s"
                  + (", reused: same GDS as the passing record in this build directory)" if rec.get("reused") else ")"),
                  flush=True)
    names = [d.name for d in plan]
    return [recs[n] for n in names], lays, pending, width


def _why(rec: dict) -> str:
    bits = []
    for k in ("drc_magic", "drc_klayout"):
        if rec.get(k, {}).get("count"):
            bits.append(f"{k} {rec[k]['rules']}")
    if rec.get("lvs") and not rec["lvs"]["clean"]:
        bits.append(rec["lvs"]["summary"])
    if rec.get("sim") and not bits:
        bits.append("simulation below its pass mark")
    return "; ".join(bits)


def compose(recs: list[dict], lays: dict, width: float, outdir: Path) -> dict:
    """Stack the structures into the macro: GDS (with a text label per structure for the
    floorplan picture), netlist, LEF."""
    top = Layout(MACRO)
    y = 0.0
    placed = []
    pins: dict[str, tuple[str, tuple]] = {}
    dirs: dict[str, str] = {}
    for rec in recs:
        lay = lays.get(rec["name"])
        if lay is None:
            continue
        w, h = rec["size_um"]
        if abs(w - width) > 1e-6:
            raise core.StructureError(f"{rec['name']} is {w} um wide, the macro {width} um")
        top.place(lay, 0.0, y)
        for n, (layer, r) in rec["pins"].items():
            if n in SUPPLIES:
                continue
            mn = f"{rec['name']}_{n}"
            rr = (r[0], r[1] + y, r[2], r[3] + y)
            pins[mn] = (layer, rr)
            dirs[mn] = rec["ports"][n]
            top.rect(layer, *map(snap, rr), purpose="pin")
            top.label(layer, mn, snap((rr[0] + rr[2]) / 2), snap((rr[1] + rr[3]) / 2))
        # the structure's name on the text layer, for the floorplan picture (no net meaning)
        top.label("text", rec["name"], snap(width / 2), snap(y + h - core.MARGIN / 2), purpose="drawing")
        placed.append((rec, y))
        y = round(y + h + GAP, 3)
    H = y
    # supply pins: the straps of the first structure carry through every structure (they abut)
    first = placed[0][0]
    for n in SUPPLIES:
        layer, r = first["pins"][n]
        for side, (y0, y1) in (("bottom", (0.0, 1.0)), ("top", (H - 1.0, H))):
            rr = (r[0], y0, r[2], y1)
            top.rect(layer, *map(snap, rr), purpose="pin")
            top.label(layer, n, snap((rr[0] + rr[2]) / 2), snap((y0 + y1) / 2))
        pins[n] = (layer, (r[0], 0.0, r[2], H))
    top.rect("prBoundary", 0, 0, width, H, purpose="boundary")
    outdir.mkdir(parents=True, exist_ok=True)
    gds = outdir / f"{MACRO}.gds"
    top.ports = tuple(core.port_order(pins))
    top.write_gds(gds)
    # netlist: leaf cells, every structure's subcircuit, the macro
    used, subs, inst = set(), [], []
    for rec, _ in placed:
        cdl = Path(rec["files"]["cdl"]).read_text()
        sub = cdl[cdl.index(f"* {rec['name']}:"):]
        subs.append(sub)
        used |= {ln.split()[-1] for ln in sub.splitlines() if ln.startswith("X")}
        ports = core.port_order(rec["ports"])
        inst.append(f"X{rec['name']} " + " ".join(p if p in SUPPLIES else f"{rec['name']}_{p}" for p in ports)
                    + f" {rec['name']}")
    mports = list(top.ports)
    net = (core.leaf_cdl(used) + "\n" + "\n".join(subs) + "\n"
           + f"* {MACRO}: the shuttle test-structure macro, written from the structure descriptions\n"
           + f".subckt {MACRO} {' '.join(mports)}\n" + "\n".join(inst) + "\n.ends\n")
    write_text(outdir / f"{MACRO}.cdl", net)
    # LEF: pins as drawn (signals met3 at the left edge, supplies met4 straps), OBS: everything
    from ..router import Rect, Shape
    obs = [Shape("met3", Rect(0, 0, width, H), "obs"), Shape("met4", Rect(0, 0, width, H), "obs")]
    from ..views import lef as celllef
    text = celllef.header() + "\n" + core.lef_macro(MACRO, width, H, pins, dirs, obs) + "\nEND LIBRARY\n"
    write_text(outdir / f"{MACRO}.lef", text)
    return {"gds": str(gds), "cdl": str(outdir / f"{MACRO}.cdl"), "lef": str(outdir / f"{MACRO}.lef"),
            "size_um": [width, H], "structures": [(r["name"], y0) for r, y0 in placed],
            "pins": {n: [l, list(r)] for n, (l, r) in pins.items()}}


RENDER = r"""
import pya
lv = pya.LayoutView(True)
lv.load_layout(r"{gds}", 0)
lv.load_layer_props(r"{lyp}")
lv.min_hier_levels = 0
lv.max_hier_levels = 2
for k, v in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "true"),
             ("text-font", "0"), ("cell-box-visible", "true"), ("cell-box-text-transform", "true")):
    lv.set_config(k, v)
it = lv.begin_layers()
while not it.at_end():
    lp = it.current()
    hide = (lp.source_layer, lp.source_datatype) in [(235, 4), (81, 4)] or lp.source_datatype in (5, 16) \
        or lp.source_layer in (64, 93, 94, 78, 95, 125, 44)
    if hide:
        lp.visible = False
        lv.set_layer_properties(it, lp)
    elif (lp.source_layer, lp.source_datatype) == (83, 44):   # the structure names
        lp.visible = True
        lp.frame_color = 0x000000
        lv.set_layer_properties(it, lp)
    it.next()
lv.zoom_fit()
lv.save_image(r"{png}", {w}, {h})
"""


def render_png(gds: Path, png: Path, width: int = 1200, height: int = 2400) -> Path:
    """The macro's floorplan: structures (named by their text label in the channel at the top
    of each), cells as named boxes, and the routing on met1..met4, drawn by KLayout."""
    from ..verify.run import ToolError, run as run_tool
    gds, png = Path(gds).resolve(), Path(png).resolve()
    png.parent.mkdir(parents=True, exist_ok=True)
    script = png.with_suffix(".render.py")
    script.write_text(RENDER.format(gds=gds, lyp=pdk.tech_file(pdk.KLAYOUT_LYP), png=png, w=width, h=height))
    run_tool(["klayout", "-zz", "-r", str(script)], png.parent, png.stem + ".render.log")
    script.unlink(missing_ok=True)
    if not png.exists():
        raise ToolError(f"KLayout did not render {png}")
    return png


def macro_ok(res: dict) -> bool:
    """The macro's verdict: every structure passes and the macro was composed."""
    return all(r.get("ok") for r in res["structures"]) and "macro" in res


def build_macro(outdir: Path, jobs: int, corners=run.CORNERS, sims: bool = True, reuse: bool = False) -> dict:
    outdir = Path(outdir)
    t0 = time.time()
    recs, lays, pending, width = structures(outdir / "structures", jobs, corners, sims, reuse=reuse)
    t1 = time.time()
    # the readout path's bandwidth goes into every ring's record
    ro = next((r for r in recs if r["kind"] == "readout" and r.get("sim")), None)
    if ro:
        for r in recs:
            if r["kind"] == "ro" and "files" in r:
                r["readout"] = ro["sim"]["corners"]
                write_text(Path(r["files"]["gds"]).parent / f"{r['name']}.md", run.report(r))
    res = {"structures": recs, "pending": pending, "width": width, "times": {"structures": round(t1 - t0, 1)}}
    try:
        res["macro"] = compose(recs, lays, width, outdir)
        png = render_png(Path(res["macro"]["gds"]), Path("build") / "macro_floorplan.png")
        res["macro"]["png"] = str(png)
    except Exception as e:
        res["macro_error"] = f"{type(e).__name__}: {e}"
    res["times"]["compose"] = round(time.time() - t1, 1)
    res["ok"] = macro_ok(res)
    write_text(outdir / "macro.json", json.dumps(res, indent=1, default=str))
    return res


def declared_ports(outdir: Path) -> dict[str, list[str]]:
    """The port order of the macro and of every structure in it (core.port_order), from the
    macro's record: what its LVS holds the netlist's .subckt lines and the layout's top to."""
    rec = json.loads((Path(outdir) / "macro.json").read_text())
    ports = {r["name"]: r["ports"] for r in rec["structures"]}
    out = {name: core.port_order(ports[name]) for name, _ in rec["macro"]["structures"]}
    out[MACRO] = core.port_order(rec["macro"]["pins"])
    return out


def verify(outdir: Path, threads: int = 2) -> dict:
    """Sign-off of the macro: Magic DRC (full), the kit's KLayout deck, netgen LVS."""
    outdir = Path(outdir)
    gds, cdl = outdir / f"{MACRO}.gds", outdir / f"{MACRO}.cdl"
    if not gds.exists():
        raise FileNotFoundError(f"{gds} does not exist: run `evtrit macro` first")
    t = time.time()
    rec = run.verify(gds, MACRO, cdl, outdir / "verify", threads=threads, ports=declared_ports(outdir))
    rec["times"]["total"] = round(time.time() - t, 1)
    write_text(outdir / "verify.json", json.dumps(rec, indent=1))
    return rec


def main(argv=None) -> int:
    """python -m evtrit.structures verify [--out build/macro] : exits non-zero on any error."""
    import argparse
    p = argparse.ArgumentParser(prog="python -m evtrit.structures")
    p.add_argument("cmd", choices=["verify"])
    p.add_argument("--out", default="build/macro")
    p.add_argument("--threads", type=int, default=int(os.environ.get("EVTRIT_JOBS", 2)))
    a = p.parse_args(argv)
    if (rc := pdk.refused("macro verify")):
        return rc
    try:
        rec = verify(Path(a.out), a.threads)
    except Exception as e:
        print(f"macro verify: error: {e}", file=sys.stderr)
        return 2
    print(f"macro verify: Magic DRC (full) {rec['drc_magic']['count']} errors {rec['drc_magic']['rules'] or ''}, "
          f"KLayout deck {rec['drc_klayout']['count']} errors {rec['drc_klayout']['rules'] or ''}, "
          f"{rec['lvs']['summary']} ({rec['times']['total']} s)")
    return 0 if rec["ok"] else 1
