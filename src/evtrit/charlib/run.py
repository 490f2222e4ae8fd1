"""One cell at every corner (``characterize``), the process pool over cells (``run``) that writes
lib/evtrit__<corner>.lib, and the command line (``evtrit liberty``)."""
from __future__ import annotations

import argparse
import json
import os
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from .. import cells, pdk
from ..cells import schematic
from ..verify import spice
from . import CharError
from .combinational import characterize_corner, no_logic
from .sequential import characterize_seq

BUILD = Path(os.environ.get("EVTRIT_BUILD", "build"))
LIB_DIR = Path(__file__).resolve().parents[3] / "lib"
NO_LOGIC = ("tap", "fill", "decap", "tie")     # benches of cells characterized for leakage only


def _cpu() -> float:
    """CPU seconds of this process and its finished children (ngspice)."""
    import resource
    a, b = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime


def characterize_one(name: str, corner_key: str, root: Path | None = None) -> dict:
    """One cell at one corner, in <root>/<cell>/<corner>: extraction, then the bench of its kind."""
    from .. import template as T
    from ..flow import extracted
    cor = spice.corner(corner_key)
    work = Path(root or BUILD / "charlib").resolve() / name / cor.lib
    if work.exists():
        shutil.rmtree(work)
    c = cells.get(name)
    os.environ["OMP_NUM_THREADS"] = "1"     # one thread per ngspice: the pool uses the cores
    t0 = time.time()
    b, ex = extracted(name, work)
    out = {"cell": name, "area": round(b.spec.sites * T.SITE * T.HEIGHT, 4),
           "extract_s": round(time.time() - t0, 2), "corners": {}}
    fn = (characterize_seq if c.family == "sequential" else
          characterize_corner if (c.pins and c.bench not in NO_LOGIC) else no_logic)
    cpu0 = _cpu()
    out["corners"][cor.name] = fn(c, ex, cor, work / "sim")
    out["corners"][cor.name]["cpu_s"] = round(_cpu() - cpu0, 2)
    (work / "char.json").write_text(json.dumps(out, indent=1, sort_keys=True))
    return out


def characterize(name: str, root: Path | None = None, corners=tuple(spice.CORNERS)) -> dict:
    """One cell at the given corners: {cell, area, extract_s, corners: {corner name: data}}."""
    return merge([characterize_one(name, k, root) for k in corners])


def merge(parts: list[dict]) -> dict:
    out = dict(parts[0], corners={}, extract_s=round(sum(p["extract_s"] for p in parts), 2))
    for p in parts:
        out["corners"].update(p["corners"])
    return out


# the slow benches first, so that the pool does not end on one long cell (same results in any
# order): sequential and ternary cells, then shifters and the clamp, the larger schematic first
WEIGHT = {"sequential": 0, "ternary": 0, "shifter": 1, "clamp": 1}


def cost_order(name: str, names: list[str]) -> tuple:
    c = cells.get(name)
    text = c.cdl.read_text() if c.cdl.exists() else ""
    devices = sum(1 for ln in text.splitlines() if ln[:1].upper() in ("M", "X"))
    return WEIGHT.get(c.bench, 2), -devices, names.index(name)


def run(names: list[str], jobs: int, root: Path | None = None, out: Path | None = None,
        keep_others: bool = False, corners=tuple(spice.CORNERS)) -> dict:
    """Characterize cells in a process pool, one task per cell and corner; write
    lib/evtrit__<corner>.lib (keeping the other cells of an existing library with
    ``keep_others``); return the data."""
    from ..views import liberty
    # the benches drive each pin at the cell definition's levels: a definition that differs from
    # its schematic's would characterize another cell (a sub-rail input driven at full swing)
    bad = [ln for n in names for ln in schematic.problems(cells.get(n))]
    if bad:
        raise CharError("; ".join(bad) + "; no Liberty written")
    t0 = time.time()
    tasks = sorted(((n, k) for n in names for k in corners), key=lambda t: cost_order(t[0], names))
    parts: dict[str, list] = {}
    failed = []
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = {ex.submit(characterize_one, n, k, root): (n, k) for n, k in tasks}
        for done, f in enumerate(as_completed(futs), 1):
            n, k = futs[f]
            try:
                d = f.result()
            except Exception as e:  # reported, and no library is written
                failed.append(n)
                print(f"[{done}/{len(tasks)} {time.time() - t0:6.1f}s] {n} {k}: FAILED {type(e).__name__}: {e}",
                      flush=True)
                continue
            parts.setdefault(n, []).append(d)
            (cn, v), = d["corners"].items()
            print(f"[{done}/{len(tasks)} {time.time() - t0:6.1f}s] {n} {cn}: extract {d['extract_s']:.1f}s, "
                  f"{v['seconds']:.1f}s ({v.get('cpu_s', 0):.1f} CPU-s)", flush=True)
    if failed:
        raise CharError(f"characterization failed for {' '.join(sorted(set(failed)))}; no Liberty written")
    data = {n: merge(sorted(parts[n], key=lambda d: next(iter(d["corners"])))) for n in names}
    if out is not None:
        for path in liberty.write_libraries(data, Path(out), keep_others):
            print(path)
    return data


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="evtrit liberty",
                                 description="characterize cells and write the Liberty files")
    ap.add_argument("--cells", nargs="*", help="default: every row cell (a subset replaces only "
                    "those cells in the existing library files)")
    ap.add_argument("-j", "--jobs", type=int, default=int(os.environ.get("EVTRIT_JOBS", os.cpu_count() or 2)))
    ap.add_argument("--out", default=str(LIB_DIR), help="directory of the Liberty files (default lib/)")
    ap.add_argument("--build", default=str(BUILD / "charlib"))
    a = ap.parse_args(argv)
    if (rc := pdk.refused("evtrit liberty")):
        return rc
    names = a.cells or [c.name for c in cells.all_cells() if c.row]
    unknown = [n for n in names if n not in {c.name for c in cells.all_cells()}]
    if unknown:
        print(f"evtrit liberty: unknown cell(s) {' '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        run(names, a.jobs, Path(a.build), Path(a.out), keep_others=bool(a.cells))
    except CharError as e:
        print(f"evtrit liberty: {e}", file=sys.stderr)
        return 1
    return 0
