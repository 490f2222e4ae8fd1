"""python -m evtrit.libcheck --lib DIR [--cells ...] [--corners tt,ss] -j N --build DIR [--report F]

Checks every entry type of the Liberty files evtrit__<corner>.lib in DIR against the checker's
own simulation of the extracted cells: every table entry, and each cell's function, three-state
condition, flip-flop group, pins and supplies and the header's units, thresholds and corner;
prints one line per cell and corner, a summary per entry type (points, worst disagreement),
writes a JSON report; exit 1 on any failure, 2 on bad input.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
import time
from pathlib import Path

from .. import cells as C
from .. import pdk
from ..geom import atomic_path
from . import compare as CMP
from . import decks as D
from . import measure as M
from . import reader
from . import sequential as S


class InputError(Exception):
    pass


def find_lib(lib_dir: Path, key: str) -> Path:
    hits = sorted(lib_dir.glob(f"*__{key}_*.lib")) or sorted(lib_dir.glob(f"*{key}*.lib"))
    if not hits:
        raise InputError(f"no Liberty file for corner {key!r} in {lib_dir}")
    return hits[0]


def error_text(p: dict) -> str:
    """A checked point's disagreement: its relative error and its share of the tolerance, or
    pass / mismatch / missing for a check without a number."""
    err, ok = p.get("err"), p.get("ok", True)
    if err is None:
        return "pass" if ok else "missing"
    if not isinstance(err, (int, float)) or err == float("inf"):
        return "mismatch"
    ex = p.get("excess")
    share = f", {ex:.2f} of its tolerance" if isinstance(ex, (int, float)) and 0 <= ex < float("inf") else ""
    return f"{100 * err:+.2f} %{share}"


def summary(points: list[dict]) -> dict:
    out = {}
    for p in points:
        s = out.setdefault(p["entry"], {"points": 0, "failed": 0, "worst": None, "worst_excess": -1.0})
        s["points"] += 1
        s["failed"] += 0 if p["ok"] else 1
        exc = p.get("excess", 0.0 if p["ok"] else float("inf"))
        if exc > s["worst_excess"]:
            s["worst_excess"] = exc
            s["worst"] = {k: p.get(k) for k in ("cell", "corner", "where", "lib", "meas", "err", "tol", "why",
                                                "ok", "excess")}
    return out


def cell_line(cell: str, corner: str, pts: list[dict]) -> str:
    bad = [p for p in pts if not p["ok"]]
    w = max(pts, key=lambda p: p.get("excess", 0.0 if p["ok"] else float("inf")), default=None)
    if w is None:
        return f"libcheck {cell} {corner}: ok 0 points"
    return f"libcheck {cell} {corner}: {'FAIL' if bad else 'ok'} {len(pts)} points, worst {w['entry']} {error_text(w)}"


def markdown(summ: dict, corners: list[str], names: list[str], seconds: float, jobs: int, date: str) -> str:
    """The short committed report: the tolerance of each entry type and the last result."""
    n = sum(v["points"] for v in summ.values())
    nf = sum(v["failed"] for v in summ.values())
    L = ["# Independent Liberty check (evtrit.libcheck)", "",
         f"Last run {date}: {len(names)} row cells at "
         f"{', '.join(corners)}, {n} points, {nf} outside tolerance, {seconds:.0f} s wall with {jobs} jobs. "
         "A point fails when |Liberty - measured| > rel x |measured| + abs (grid: a table index point; "
         "off-grid: the interior point, against the table's bilinear interpolation). What the Liberty "
         "states beside its tables (function, three_state, ff, pins, supplies, header) must equal "
         "the cell exactly.", "",
         "| entry | tolerance grid / off-grid | points | failed | worst point: error, share of its tolerance "
         "(cell, corner, point) |",
         "|---|---|---|---|---|"]
    for entry, v in sorted(summ.items()):
        t = CMP.TOLERANCES[CMP.ENTRY_TOL.get(entry, "sense")]
        (rg, ag), (ro, ao) = t["grid"], t["offgrid"]
        tol = {"sense": "exact", "max_capacitance": f"transition at the largest slew <= 1.5 ns at M / {rg:g}, "
               f">= 1.5 ns at M x {rg:g}", "constraint": f"capture passes at the table value + tol, fails at "
               f"- tol; tol = {ag * 1000:g} ps + {rg:g} x (D + CLK slew) / {ao * 1000:g} ps + {ro:g} x (...)"}.get(
            CMP.ENTRY_TOL.get(entry, "sense"), f"{100 * rg:g} % + {ag:g} / {100 * ro:g} % + {ao:g} {t['unit']}")
        w = v.get("worst") or {}
        L.append(f"| {entry} | {tol} | {v['points']} | {v['failed']} | {error_text(w)} ({w.get('cell')}, "
                 f"{w.get('corner')}, {w.get('where') or '-'}) |")
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m evtrit.libcheck", description=__doc__.split("\n\n")[1])
    ap.add_argument("--lib", required=True, help="directory with evtrit__<corner>.lib files")
    ap.add_argument("--cells", nargs="*", help="default: every row cell")
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("-j", "--jobs", type=int, default=2)
    ap.add_argument("--build", default="build/libcheck")
    ap.add_argument("--report", help="JSON report (default BUILD/libcheck_report.json)")
    ap.add_argument("--records", help="reuse the records of an earlier run (no simulation)")
    ap.add_argument("--markdown", help="also write the summary as a short Markdown report (reports/libcheck.md)")
    a = ap.parse_args(argv)
    if (rc := pdk.refused("libcheck")):
        return rc
    t0 = time.time()
    try:
        lib_dir = Path(a.lib)
        if not lib_dir.is_dir():
            raise InputError(f"no directory {lib_dir}")
        libs = {}
        for key in [k.strip() for k in a.corners.split(",") if k.strip()]:
            path = find_lib(lib_dir, key)
            try:
                libs[key] = reader.read(path.read_text())
            except reader.LibertyError as e:
                raise InputError(f"{path}: {e}") from None
        row = [c.name for c in C.all_cells() if c.row]
        names = a.cells or row
        unknown = [n for n in names if n not in row]
        if unknown:
            raise InputError(f"unknown cell(s) {' '.join(unknown)} (row cells: {' '.join(row)})")
    except InputError as e:
        print(f"libcheck: error: {e}", file=sys.stderr)
        return 2
    os.environ["OMP_NUM_THREADS"] = "1"
    build = Path(a.build).resolve()
    corners = [D.Corner.from_library(l) for l in libs.values()]
    if a.records:
        recs = json.loads(Path(a.records).read_text())["records"]
    else:
        probes = {D.Corner.from_library(l).name: [t for n in names if n in l.cells and
                                                  C.get(n).family == "sequential" for t in S.probes(l.cells[n])]
                  for l in libs.values()}
        recs = M.measure(names, corners, build, a.jobs, probes=probes)
    t_sim = time.time() - t0
    points = []
    for l in libs.values():
        cn = D.Corner.from_library(l).name
        points += CMP.compare([r for r in recs if r["corner"] == cn], l)
    for cor in corners:
        for n in names:
            pts = [p for p in points if p["cell"] == n and p["corner"] == cor.name]
            if pts or any(r["cell"] == n and r["corner"] == cor.name for r in recs):
                print(cell_line(n, cor.name, pts))
    fails = CMP.failures(points)
    for p in fails:
        print("  FAIL " + CMP.line(p))
    summ = summary(points)
    print(f"libcheck summary ({len(points)} points, {len(fails)} failed, {time.time() - t0:.1f} s wall, "
          f"simulation {t_sim:.1f} s, -j {a.jobs}):")
    for entry, s in sorted(summ.items()):
        w = s["worst"] or {}
        print(f"  {entry:20s} {s['points']:5d} points {s['failed']:4d} failed  worst {error_text(w)} "
              f"({w.get('cell')} {w.get('corner')} {w.get('where')}) [{w.get('tol')}]")
    report = Path(a.report) if a.report else build / "libcheck_report.json"
    report.parent.mkdir(parents=True, exist_ok=True)
    if a.markdown:
        with atomic_path(Path(a.markdown)) as tmp:
            tmp.write_text(markdown(summ, [c.name for c in corners], names, time.time() - t0, a.jobs,
                                    time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())))
    with atomic_path(report) as tmp:
        tmp.write_text(json.dumps({"lib": str(Path(a.lib).resolve()), "corners": [c.name for c in corners],
                                   "cells": names, "seconds": round(time.time() - t0, 1),
                                   "simulation_seconds": round(t_sim, 1), "jobs": a.jobs,
                                   "tolerances": CMP.TOLERANCES, "summary": summ, "failures": fails,
                                   "points": points, "records": recs}, indent=1, default=str))
    print(f"libcheck: report {report}")
    return 1 if fails else 0
