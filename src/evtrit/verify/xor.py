"""Proof of own geometry: a KLayout XOR of every cell against every same-width sky130_fd_sc_hd cell.

For each of our cells and each kit hd cell of the same number of 0.46 um sites (widths from the
kit's LEF, geometry from the kit's GDS, both read from ``$PDK_ROOT`` at run time, never copied),
the kit's diffusion, poly and met1 (``diff``/``poly``/``met1`` drawing, numbers from the kit's
layer map) are compared with ours in one KLayout batch process:

* **XOR at the origin** (both cells with their origin at (0, 0)): the cells are *equal* when the
  XOR is empty on all three layers (area <= ``threshold_um2``, 0.0 by default).
* **Hidden copy**: our cells are 5.44 um tall, the kit's single-height cells 2.72 um, so a kit cell
  drawn into one half of ours leaves a non-empty XOR (the other half's geometry). Each kit cell
  is therefore also placed, unmirrored (R0) and mirrored about the x axis (MX, as in a flipped
  row), with its origin at every y on our half-track grid (0, 0.17, ... 2.72 um: this includes
  the two natural spots, kit rails on our VSS rail and VMID track or on the VMID track and VDD
  rail) and with its bottom or top edge on each of our well edges and band diffusion edges
  (``evtrit.template``); a placement is named by its orientation and the y of the bottom of the
  placed kit outline ("MX y=0.000": mirrored, spanning y = 0 .. 2.72). At each placement the XOR and the *uncovered* area (kit NOT ours) are
  measured; a kit cell that carries devices (non-empty diff and poly) with nothing uncovered on
  all three layers is *contained* in ours: a copied cell hides there. Double-height kit cells
  (5.44 um) are compared at y = 0 (R0) and mirrored into the same outline (MX).

The check fails if any pair is equal or contained. Guards against a silent pass: every LEF macro
of the requested widths must be in the kit GDS and be compared; every one of our cells must have
met1 (its rails) on the kit's met1 layer and its prBoundary width must be whole sites (and equal
to its spec); the KLayout run must finish and compare every pair; and a canary pair (a kit cell
against itself) must come out equal, proving that the machinery can see a copy.
"""
from __future__ import annotations

import json
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import pdk
from .. import template as T
from ..geom import Layout
from .run import ToolError, run

KIT_LIB, KIT_GDS, KIT_LEF = pdk.KIT_LIB, pdk.KIT_GDS, pdk.KIT_LEF
LAYERS = ("diff", "poly", "met1")
KIT_ROW = 2.72   # the kit's unithd row height (checked against the LEF below)

_MACRO = re.compile(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", re.M | re.S)
_SIZE = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", re.M)


@dataclass
class CellXor:
    cell: str
    sites: int
    kit_compared: int = 0
    min_xor_um2: float | None = None          # XOR at the origin, summed over the three layers
    min_xor_kit: str = ""
    # kit cells without devices (fill, tap): XOR at every placement (device-bearing kit cells are
    # judged by the uncovered area, which is never larger than the XOR)
    min_xor_placed_um2: float | None = None
    min_xor_placed_at: str = ""
    min_uncovered_um2: float | None = None    # kit NOT ours, device-bearing kit cells only
    min_uncovered_at: str = ""
    placements: int = 0
    equal: list[str] = field(default_factory=list)      # kit cells equal at the origin
    contained: list[str] = field(default_factory=list)  # "kit @ placement" hidden in ours

    @property
    def clean(self) -> bool:
        return not self.equal and not self.contained

    def line(self) -> str:
        def f(v):
            return "-" if v is None else f"{v:.3f}"
        st = "ok" if self.clean else "FAIL"
        s = (f"{self.cell:14s} {self.sites:3d} sites  {self.kit_compared:3d} kit cells  "
             f"min XOR {f(self.min_xor_um2)} um2 ({self.min_xor_kit or '-'})  "
             f"min uncovered {f(self.min_uncovered_um2)} um2 ({self.min_uncovered_at or '-'})  {st}")
        if self.equal:
            s += f"  EQUAL: {', '.join(self.equal)}"
        if self.contained:
            s += f"  CONTAINED: {', '.join(self.contained[:3])}{' ...' if len(self.contained) > 3 else ''}"
        return s


@dataclass
class XorResult:
    cells: list[CellXor]
    threshold_um2: float
    kit_cells: int            # hd macros in the kit LEF
    pairs: int                # (our cell, kit cell) pairs compared
    placements: int           # placements measured in all
    seconds: float
    offsets: list[float]      # y offsets of the kit origin tried (um, single-height kit cells)

    @property
    def clean(self) -> bool:
        return all(c.clean for c in self.cells)

    @property
    def failures(self) -> list[CellXor]:
        return [c for c in self.cells if not c.clean]

    def summary(self) -> str:
        n0 = [c.cell for c in self.cells if c.kit_compared == 0]
        extra = f"; no same-width kit cell for {', '.join(n0)}" if n0 else ""
        if self.clean:
            mins = [c.min_xor_um2 for c in self.cells if c.min_xor_um2 is not None]
            return (f"XOR vs {KIT_LIB}: {len(self.cells)} cells, {self.pairs} same-width pairs, "
                    f"{self.placements} placements: none equal, none contained "
                    f"(smallest XOR {min(mins) if mins else float('nan'):.3f} um2, threshold "
                    f"{self.threshold_um2} um2){extra} [{self.seconds:.1f} s]")
        bad = ", ".join(f"{c.cell} ({'; '.join(c.equal + c.contained[:2])})" for c in self.failures)
        return f"XOR vs {KIT_LIB}: FAIL, kit geometry found in {bad}{extra} [{self.seconds:.1f} s]"


def kit_macros() -> dict[str, tuple[float, float]]:
    """hd macro name -> (width, height) in um, from the kit's LEF."""
    lef = pdk.ref_file(KIT_LEF)
    out: dict[str, tuple[float, float]] = {}
    for m in _MACRO.finditer(lef.read_text()):
        s = _SIZE.search(m.group(2))
        if not s:
            raise ToolError(f"kit LEF {lef}: MACRO {m.group(1)} has no SIZE")
        out[m.group(1)] = (float(s.group(1)), float(s.group(2)))
    if len(out) < 100:
        raise ToolError(f"kit LEF {lef}: only {len(out)} MACROs parsed; wrong file?")
    return out


def sites_of(width: float, what: str) -> int:
    n = round(width / T.SITE)
    if n < 1 or abs(n * T.SITE - width) > 1e-6:
        raise ToolError(f"{what}: width {width} um is not a whole number of {T.SITE} um sites")
    return n


def y_offsets() -> list[float]:
    """Origins (y, um) of a single-height kit cell inside our row: the half-track grid from 0 to
    HEIGHT - KIT_ROW, and the kit cell's bottom or top on each of our well and band edges."""
    span = round(T.HEIGHT - KIT_ROW, 3)
    ys = {round(k * T.TRACK / 2, 3) for k in range(int(round(span / (T.TRACK / 2))) + 1)}
    edges = [T.WELL_VMID_Y1, T.WELL_VDD_Y0, T.VMID_Y] + [v for b in T.BANDS.values() for v in (b.y0, b.y1)]
    for e in edges:
        for y in (e, e - KIT_ROW):
            if -1e-9 <= y <= span + 1e-9:
                ys.add(round(y, 3))
    return sorted(ys)


def _width_of(lay: Layout) -> float:
    bd = lay.on("prBoundary", "boundary")
    if len(bd) != 1 or bd[0].x0 != 0 or bd[0].y0 != 0:
        raise ToolError(f"{lay.name}: expected one prBoundary box with its origin at (0, 0)")
    return bd[0].x1 / 1000


# The KLayout side: reads the job (JSON), compares, writes the result (JSON).
_SCRIPT = r'''
import json, pya
job = json.load(open(JOB))
out = {"cells": [], "canary": None, "end": False}

def regions(ly, cell, layers):
    return [pya.Region(cell.begin_shapes_rec(ly.find_layer(l, d))) if ly.find_layer(l, d) is not None
            else pya.Region() for (l, d) in layers]

kit = pya.Layout()
kit.read(job["kit_gds"])
if abs(kit.dbu - 0.001) > 1e-12:
    raise RuntimeError("kit dbu %g, expected 0.001" % kit.dbu)
layers = [tuple(l) for l in job["layers"]]
kit_regs = {}
for name in job["kit_needed"]:
    c = kit.cell(name)
    if c is None:
        raise RuntimeError("kit cell %s (in the kit LEF) is missing from the kit GDS" % name)
    kit_regs[name] = regions(kit, c, layers)

def area(rs):
    return sum(r.area() for r in rs)

# canary: a kit cell against itself must be equal
cn = job["canary"]
out["canary"] = area([a ^ b for a, b in zip(kit_regs[cn], kit_regs[cn])])
out["canary_kit_area"] = area(kit_regs[cn])

H = job["row_h_dbu"]
for ours in job["ours"]:
    ly = pya.Layout()
    ly.read(ours["gds"])
    if abs(ly.dbu - 0.001) > 1e-12:
        raise RuntimeError("%s: dbu %g, expected 0.001" % (ours["gds"], ly.dbu))
    c = ly.cell(ours["name"])
    if c is None:
        raise RuntimeError("cell %s not in %s" % (ours["name"], ours["gds"]))
    O = regions(ly, c, layers)
    rec = {"name": ours["name"], "areas": [r.area() for r in O], "pairs": []}
    for kn in ours["kit"]:
        K = kit_regs[kn]
        kh = job["kit_h_dbu"][kn]
        devices = not K[0].is_empty() and not K[1].is_empty()
        places = []
        if kh <= H // 2:
            for y in job["offsets_dbu"]:
                places.append(("R0 y=%.3f" % (y / 1000.0), pya.Trans(0, y)))
                places.append(("MX y=%.3f" % (y / 1000.0), pya.Trans(pya.Trans.M0, 0, y + kh)))
        else:
            places.append(("R0 y=0.000", pya.Trans(0, 0)))
            places.append(("MX y=0.000", pya.Trans(pya.Trans.M0, 0, kh)))
        origin = area([o ^ k for o, k in zip(O, K)])
        placed = []
        for label, t in places:
            Kt = [k.transformed(t) for k in K]
            if devices:
                # kit NOT ours; the XOR is never smaller, so an XOR-equal placement is contained too
                placed.append([label, area([k - o for o, k in zip(O, Kt)])])
            else:
                # no devices (fill, tap): only an XOR-equal placement counts
                placed.append([label, area([o ^ k for o, k in zip(O, Kt)])])
        rec["pairs"].append({"kit": kn, "xor0": origin, "placed": placed, "placements": len(places),
                             "devices": devices})
    out["cells"].append(rec)
    print("EVTRIT_XOR %s %d" % (ours["name"], len(rec["pairs"])), flush=True)

out["end"] = True
json.dump(out, open(OUT, "w"))
print("EVTRIT_END", flush=True)
'''


def judge(name: str, sites: int, pairs: list[dict], threshold_um2: float) -> CellXor:
    """One of our cells against its same-width kit cells, from KLayout's areas (dbu2): each
    pair's XOR at the origin (xor0) and, per placement, [label, area] (placed: the uncovered
    area of a kit cell with devices, the XOR of one without). The least of each over every pair
    and placement is reported; a pair is equal when its XOR at the origin, or (no devices) at its
    least placement, is at most the threshold, and contained at every placement whose
    uncovered area is."""
    thr = threshold_um2 * 1e6
    cx = CellXor(name, sites, len(pairs))
    for p in pairs:
        kn = p["kit"].removeprefix(f"{KIT_LIB}__")
        if cx.min_xor_um2 is None or p["xor0"] / 1e6 < cx.min_xor_um2:
            cx.min_xor_um2, cx.min_xor_kit = p["xor0"] / 1e6, kn
        if p["placed"]:
            at, v = min(p["placed"], key=lambda q: q[1])
            if not p["devices"]:
                if cx.min_xor_placed_um2 is None or v / 1e6 < cx.min_xor_placed_um2:
                    cx.min_xor_placed_um2, cx.min_xor_placed_at = v / 1e6, f"{kn} {at}"
                if v <= thr:
                    cx.equal.append(f"{kn} {at}")
            elif cx.min_uncovered_um2 is None or v / 1e6 < cx.min_uncovered_um2:
                cx.min_uncovered_um2, cx.min_uncovered_at = v / 1e6, f"{kn} {at}"
        if p["xor0"] <= thr:
            cx.equal.append(kn)
        if p["devices"]:
            cx.contained += [f"{kn} {lbl}" for lbl, u in p["placed"] if u <= thr]
    cx.placements = sum(p["placements"] for p in pairs)
    return cx


def _build_one(name: str, gds: str) -> tuple[str, float]:
    """Build one of our cells and write its GDS (in a worker process); returns (GDS, width)."""
    from .. import cells
    b = cells.get(name).build()
    w = _width_of(b.cell)
    if sites_of(w, name) != b.spec.sites:
        raise ToolError(f"{name}: prBoundary width {w} disagrees with spec.sites = {b.spec.sites}")
    b.cell.write_gds(gds)
    return gds, w


def check(names: list[str] | None = None, workdir: Path | str = "build/xor", *,
          layouts: dict[str, Layout] | None = None, threshold_um2: float = 0.0,
          progress=None, jobs: int | None = None) -> XorResult:
    """Compare our cells (``names``, default all; or the given ``layouts``, name -> Layout, for
    damaged cases) with every same-width kit hd cell. See the module doc for the method."""
    t0 = time.time()
    say = progress or (lambda s: None)
    workdir = Path(workdir).resolve()
    (workdir / "ours").mkdir(parents=True, exist_ok=True)
    built: dict[str, tuple[Path, float]] = {}    # name -> (GDS, width um)
    if layouts is None:
        from .. import cells
        todo = [cells.get(n).name for n in names] if names else [d.name for d in cells.all_cells()]
        with ProcessPoolExecutor(max_workers=min(jobs or os.cpu_count() or 1, len(todo) or 1)) as ex:
            futs = {n: ex.submit(_build_one, n, str(workdir / "ours" / f"{n}.gds")) for n in todo}
            for n in todo:
                built[n] = (Path(futs[n].result()[0]), futs[n].result()[1])
                say(f"built {n}")
    else:
        for name, lay in layouts.items():
            gds = workdir / "ours" / f"{name}.gds"
            lay.write_gds(gds)
            built[name] = (gds, _width_of(lay))
    if not built:
        raise ToolError("no cells to compare")

    macros = kit_macros()
    kit_by_sites: dict[int, list[str]] = {}
    for m, (w, h) in macros.items():
        if abs(h - KIT_ROW) > 1e-6 and abs(h - T.HEIGHT) > 1e-6:
            raise ToolError(f"kit macro {m}: height {h} is neither {KIT_ROW} nor {T.HEIGHT}")
        kit_by_sites.setdefault(sites_of(w, f"kit macro {m}"), []).append(m)

    ours = []
    for name, (gds, width) in built.items():
        sites = sites_of(width, name)
        ours.append({"name": name, "gds": str(gds), "sites": sites,
                     "kit": sorted(kit_by_sites.get(sites, []))})
    needed = sorted({k for o in ours for k in o["kit"]})
    canary = "sky130_fd_sc_hd__inv_1" if "sky130_fd_sc_hd__inv_1" in macros else sorted(macros)[0]
    if canary not in needed:
        needed.append(canary)
    offsets = y_offsets()
    job = {
        "kit_gds": str(pdk.ref_file(KIT_GDS)),
        "layers": [list(pdk.layer(n)) for n in LAYERS],
        "kit_needed": needed,
        "kit_h_dbu": {m: round(macros[m][1] * 1000) for m in needed},
        "row_h_dbu": round(T.HEIGHT * 1000),
        "offsets_dbu": [round(y * 1000) for y in offsets],
        "canary": canary,
        "ours": ours,
    }
    jf, of = workdir / "xor_job.json", workdir / "xor_result.json"
    jf.write_text(json.dumps(job, indent=1))
    of.unlink(missing_ok=True)
    script = workdir / "xor.py"
    script.write_text(_SCRIPT)
    say(f"klayout: {len(ours)} cell(s) against {len(needed)} kit cell(s), {len(offsets)} y offsets x 2 orientations")
    log = run(["klayout", "-b", "-rd", f"JOB={jf}", "-rd", f"OUT={of}", "-r", str(script)],
              workdir, "klayout_xor.log", timeout=1800)
    if "EVTRIT_END" not in log or not of.exists():
        tail = "\n".join(log.strip().splitlines()[-5:])
        raise ToolError(f"KLayout XOR did not finish; see {workdir / 'klayout_xor.log'}:\n{tail}")
    data = json.loads(of.read_text())
    if not data.get("end"):
        raise ToolError("KLayout XOR result is incomplete")
    if data["canary"] != 0 or data["canary_kit_area"] <= 0:
        raise ToolError(f"canary failed: kit cell {canary} XOR itself = {data['canary']} dbu2 "
                        f"(geometry {data['canary_kit_area']} dbu2): the comparison cannot see a copy")

    res_cells: list[CellXor] = []
    n_pairs = n_pl = 0
    by_name = {r["name"]: r for r in data["cells"]}
    for o in ours:
        r = by_name.get(o["name"])
        if r is None or len(r["pairs"]) != len(o["kit"]):
            raise ToolError(f"KLayout did not compare every kit cell with {o['name']}")
        if r["areas"][LAYERS.index("met1")] <= 0:
            raise ToolError(f"{o['name']}: no met1 on the kit's met1 layer {pdk.layer('met1')}: "
                            "wrong layer map, nothing would be compared")
        n_pairs += len(r["pairs"])
        n_pl += sum(p["placements"] for p in r["pairs"])
        res_cells.append(judge(o["name"], o["sites"], r["pairs"], threshold_um2))
    if sum(1 for o in ours for _ in o["kit"]) and not any(
            by_name[o["name"]]["areas"][0] > 0 and by_name[o["name"]]["areas"][1] > 0 for o in ours):
        raise ToolError("none of our cells has diff and poly on the kit's layers: wrong layer map?")
    return XorResult(res_cells, threshold_um2, len(macros), n_pairs, n_pl, time.time() - t0, offsets)


def main(argv: list[str] | None = None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m evtrit.verify.xor",
                                 description=f"XOR of diff/poly/met1 of our cells against same-width {KIT_LIB} cells")
    ap.add_argument("cells", nargs="*", help="cell names (default: all)")
    ap.add_argument("--workdir", default="build/xor")
    ap.add_argument("-j", "--jobs", type=int, default=None, help="parallel cell builds (default: all cores)")
    ap.add_argument("--threshold", type=float, default=0.0, help="um2 at or below which a pair counts as equal")
    a = ap.parse_args(argv)
    if (rc := pdk.refused("xor")):
        return rc
    try:
        res = check(a.cells or None, a.workdir, threshold_um2=a.threshold, jobs=a.jobs,
                    progress=lambda s: print(s, flush=True))
    except (ToolError, pdk.PdkError, KeyError) as e:
        print(f"xor: {e}", file=sys.stderr)
        return 2
    for c in res.cells:
        print(c.line())
    print(res.summary())
    return 0 if res.clean else 1


if __name__ == "__main__":
    sys.exit(main())
