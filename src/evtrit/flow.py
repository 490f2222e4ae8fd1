"""The per-cell path and the library checks, run in parallel (one process per cell).

For each cell: build from source, hold its pins' levels (which the benches drive) to those its
schematic states, write its views, Magic DRC (full) and the kit's KLayout deck on the cell placed
between tap cells, Magic extraction with R and C, netgen LVS against the cell's schematic (a
source file: provenance.py), and the bench of the extracted netlist at tt and ss.
"""
from __future__ import annotations

import json
import math
import os
import shutil
import sys
import tempfile
import time
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from . import cells, template as T
from .cells import schematic
from .geom import Layout, atomic_path, write_text
from .views import lef, verilog

TAP_GROUP = ("tap_vdd", "tap_vss", "tap_vmid")
BUILD = Path(os.environ.get("EVTRIT_BUILD", "build"))


def built(name: str):
    return cells.get(name).build()


def extracted(name: str, workdir: Path):
    """The cell built from source, its GDS written to ``workdir`` and extracted by Magic with R
    and C: (Built, Extraction). The one netlist the characterizer, the independent Liberty
    checker and ``evtrit sim`` share."""
    from .verify import extract
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    b = built(name)
    gds = workdir / f"{name}.gds"
    b.cell.write_gds(gds)
    return b, extract.extract(gds, name, workdir / "ext")


def view_texts(name: str) -> dict[str, bytes]:
    """Every view of a cell, in memory (written only once all of them exist)."""
    c = cells.get(name)
    b = c.build()
    with tempfile.TemporaryDirectory() as d:
        g = Path(d) / f"{name}.gds"
        b.cell.write_gds(g)
        gds = g.read_bytes()
    out = {
        f"{name}.gds": gds,
        f"{name}.cdl": c.cdl.read_bytes(),
        f"{name}.lef": (lef.header() + "\n" + lef.site() + "\n" + lef.macro(b, c.pins, lef.lef_class(c))
                        + "\nEND LIBRARY\n").encode(),
        f"{name}.v": c.verilog.read_bytes(),
    }
    from .views import liberty
    for corner, text in liberty.cell_views(name).items():
        out[f"{name}.{corner}.lib"] = text.encode()
    return out


def write_views(files: dict[str, bytes], outdir: Path) -> list[Path]:
    """The views of view_texts() into outdir, each through a temporary file; all or none."""
    outdir.mkdir(parents=True, exist_ok=True)
    written = []
    try:
        for fn, data in files.items():
            with atomic_path(outdir / fn) as tmp:
                tmp.write_bytes(data)
            written.append(outdir / fn)
    except OSError:
        for p in written:
            p.unlink(missing_ok=True)
        raise
    return written


def in_context(b, taps: dict | None = None) -> Layout:
    """The cell between two groups of tap cells (VDD, VSS and VMID-well taps)."""
    taps = taps or {n: built(n).cell for n in TAP_GROUP}
    ctx = Layout(b.cell.name + "__ctx")
    x = 0.0
    for t in TAP_GROUP:
        ctx.place(taps[t], x, 0)
        x += _width(taps[t])
    ctx.place(b.cell, x, 0)
    x += b.spec.sites * T.SITE
    for t in reversed(TAP_GROUP):
        ctx.place(taps[t], x, 0)
        x += _width(taps[t])
    return ctx


def _width(cell: Layout) -> float:
    bb = [b for b in cell.boxes if b.layer == "prBoundary"]
    return (bb[0].x1 - bb[0].x0) / 1000


def check_cell(name: str, root: Path | None = None, corners=("tt", "ss")) -> dict:
    """All checks of one cell; returns a JSON-able record (and writes it to result.json)."""
    from .bench import logic
    from .verify import extract, klayout_drc, lvs, magic_drc, spice

    root = (Path(root or BUILD) / "cells" / name).resolve()
    if root.exists():
        shutil.rmtree(root)
    root.mkdir(parents=True)
    c = cells.get(name)
    rec: dict = {"cell": name, "family": c.family, "times": {}, "ok": False}
    t = time.time()
    try:
        b = c.build()
        gds = root / f"{name}.gds"
        b.cell.write_gds(gds)
        ctx = in_context(b)
        ctx_gds = root / f"{name}__ctx.gds"
        ctx.write_gds(ctx_gds)
        rec["sites"] = b.spec.sites
        rec["area_um2"] = round(b.spec.sites * T.SITE * T.HEIGHT, 4)
        rec["times"]["build"] = round(time.time() - t, 2)
        # the levels every bench drives are the cell definition's: held to its schematic's
        rec["levels"] = {"problems": schematic.problems(c)}

        t = time.time()
        md = magic_drc.drc(ctx_gds, ctx.name, root / "drc_magic")
        rec["drc_magic"] = {"count": md.count, "rules": md.by_rule}
        kd = klayout_drc.drc(ctx_gds, ctx.name, root / "drc_klayout")
        rec["drc_klayout"] = {"count": kd.count, "rules": kd.by_rule}
        rec["times"]["drc"] = round(time.time() - t, 2)

        t = time.time()
        ex = extract.extract(gds, name, root / "ext")
        rec["pex"] = {"R": ex.n_res, "C": ex.n_cap, "devices": ex.n_dev, "ports": ex.ports}
        lv = lvs.lvs(ex.lvs_spice, name, c.cdl, name, root / "lvs")
        rec["lvs"] = {"clean": lv.clean, "summary": lv.summary()}
        rec["times"]["extract_lvs"] = round(time.time() - t, 2)

        t = time.time()
        rec["sim"] = {}
        for k in corners:
            cor = spice.corner(k)
            if c.bench == "logic":
                r = logic.truth(c, ex, cor, root / "sim")
            elif c.bench == "sequential":
                from .bench import sequential
                r = sequential.check(c, ex, cor, root / "sim")
            elif c.bench in ("tie", "decap", "fill", "tap"):
                r = logic.static(c, ex, cor, root / "sim")
            else:
                from .bench import ternary
                r = ternary.check(c, ex, cor, root / "sim")
            rec["sim"][cor.name] = {"ok": r.ok, "detail": r.detail}
        rec["times"]["sim"] = round(time.time() - t, 2)
        rec["ok"] = not failing(rec, [spice.corner(k).name for k in corners])
    except Exception as e:  # a broken cell is a failed check, reported, not a crash of the run
        rec["error"] = f"{type(e).__name__}: {e}"
        rec["trace"] = traceback.format_exc()
    write_text(root / "result.json", json.dumps(rec, indent=1, sort_keys=True))
    return rec


def run_checks(names: list[str], jobs: int, root: Path | None = None, fn=check_cell) -> list[dict]:
    """Run ``fn`` for every cell in a process pool, printing progress."""
    recs = []
    t0 = time.time()
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = {ex.submit(fn, n, root): n for n in names}
        for i, f in enumerate(as_completed(futs), 1):
            n = futs[f]
            try:
                r = f.result()
            except Exception as e:  # pragma: no cover - worker died
                r = {"cell": n, "ok": False, "error": f"worker failed: {e}"}
            recs.append(r)
            state = "ok" if r.get("ok") else "FAIL " + (r.get("error") or _why(r))
            print(f"[{i}/{len(names)} {time.time() - t0:6.1f}s] {n}: {state}", flush=True)
    order = {n: i for i, n in enumerate(names)}
    return sorted(recs, key=lambda r: order.get(r["cell"], 0))


def failing(rec: dict, corners: list[str]) -> list[str]:
    """The terms of a cell's verdict that fail: its pins' levels the same in its definition and
    its schematic, Magic and KLayout DRC (0 errors each), LVS clean, and the extracted simulation
    at every one of ``corners`` (a term or a corner not checked fails)."""
    bad = [] if rec.get("levels", {}).get("problems", ["not checked"]) == [] else ["levels"]
    bad += [k for k in ("drc_magic", "drc_klayout") if rec.get(k, {}).get("count") != 0]
    bad += [] if rec.get("lvs", {}).get("clean") else ["lvs"]
    return bad + [f"sim {c}" for c in corners if not rec.get("sim", {}).get(c, {}).get("ok")]


def _why(r: dict) -> str:
    bits = list(r.get("levels", {}).get("problems", []))
    if r.get("drc_magic", {}).get("count"):
        bits.append(f"magic DRC {r['drc_magic']['rules']}")
    if r.get("drc_klayout", {}).get("count"):
        bits.append(f"klayout DRC {r['drc_klayout']['rules']}")
    if r.get("lvs") and not r["lvs"]["clean"]:
        bits.append(r["lvs"]["summary"])
    for k, v in r.get("sim", {}).items():
        if not v["ok"]:
            bits.append(f"sim {k}: {v['detail']}")
    return "; ".join(bits)


def default_jobs() -> int:
    return max(1, os.cpu_count() or 2)
