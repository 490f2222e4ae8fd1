"""The abutment array: every cell next to every other cell (both orders, and next to itself), in
rows that abut top to bottom with every other row flipped, under the library's tap policy
(template.TAP_PITCH_SITES, the P&R flow's policy): a tap group at both ends of each row, and
between two groups a run of at most template.TAP_RUN_SITES sites of cells.

Two cells can only touch inside one run, or across a tap group's edge (a cell before tap_vdd, the
group's first cell, or after tap_vmid, its last). A pair whose two widths together exceed the run
can therefore never abut in any placement under this policy: such pairs are listed with the
reason (``unplaceable_pairs``); every other ordered pair is in the array.

Checks: both DRC decks (Magic full style, the kit's KLayout deck) find the array clean, and Magic's
extraction of the array matches (netgen LVS, unique match) a netlist written from the placement:
each instance is its cell's schematic subcircuit, connected in the cell's declared port order,
VDD, VSS and VMID are one net each, and every signal pin of every instance is a net of its own
(nothing is wired in the array), so that a short across a cell boundary (or a device formed across
it) is caught, not only a spacing error.
"""
from __future__ import annotations

import functools
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells, template as T
from .flow import TAP_GROUP, built as _build
from .geom import Layout

RUN_SITES = T.TAP_RUN_SITES
SUPPLIES = cells.SUPPLIES


@functools.lru_cache(maxsize=None)
def built(name: str):
    """Each cell is built once per process (a build is deterministic)."""
    return _build(name)


def sequences(names: list[str]) -> list[list[str]]:
    """Rows whose neighbour pairs cover every ordered pair (a, b), a != b, plus (a, a)."""
    n = len(names)
    rows = []
    for s in range(1, n):
        seen = set()
        for start in range(n):
            if start in seen:
                continue
            cyc = []
            i = start
            while i not in seen:
                seen.add(i)
                cyc.append(i)
                i = (i + s) % n
            cyc.append(cyc[0])        # close the cycle: the last pair wraps around
            rows.append([names[k] for k in cyc])
    rows.append([x for nm in names for x in (nm, nm)])
    return rows


def unplaceable(a: str, b: str, sites: dict[str, int]) -> str | None:
    """Why cells a and b (a on the left) can never abut under the tap policy, or None."""
    if a == TAP_GROUP[-1] or b == TAP_GROUP[0]:
        return None      # they meet across a tap group's edge
    w = sites[a] + sites[b]
    if w > RUN_SITES:
        return (f"{sites[a]} + {sites[b]} = {w} sites > {RUN_SITES}, the longest run of cells "
                f"between two tap groups (template.TAP_RUN_SITES)")
    return None


def place_rows(names: list[str], sites: dict[str, int]) -> list[list[str]]:
    """The sequences cut into runs of at most RUN_SITES between tap groups. Where the next cell
    does not fit the run, a tap group goes in and the previous cell is repeated after it (when
    the pair fits a run), so that no placeable neighbour pair of the sequence is lost."""
    rows = []
    for seq in sequences(names):
        row = list(TAP_GROUP)
        run, prev = 0, None
        for nm in seq:
            if prev is not None and run + sites[nm] > RUN_SITES:
                row += list(TAP_GROUP)
                run = 0
                if sites[prev] + sites[nm] <= RUN_SITES:
                    row.append(prev)
                    run = sites[prev]
            row.append(nm)
            run += sites[nm]
            prev = nm
        row += list(TAP_GROUP)
        rows.append(row)
    _check_runs(rows, sites)
    return rows


def run_lengths(rows: list[list[str]], sites: dict[str, int]) -> list[int]:
    """Sites of cells between consecutive tap groups, over every row (each row must start and
    end with a tap group)."""
    g = len(TAP_GROUP)
    out = []
    for row in rows:
        assert tuple(row[:g]) == TAP_GROUP and tuple(row[-g:]) == TAP_GROUP, row
        run, k = 0, g
        while k < len(row) - g:
            if tuple(row[k:k + g]) == TAP_GROUP:
                out.append(run)
                run, k = 0, k + g
                continue
            run += sites[row[k]]
            k += 1
        out.append(run)
    return out


def _check_runs(rows: list[list[str]], sites: dict[str, int]) -> None:
    worst = max(run_lengths(rows, sites))
    assert worst <= RUN_SITES, f"a run of {worst} sites between tap groups"


def array(names: list[str], name: str = "abutment_array") -> tuple[Layout, list[list[str]]]:
    cellmap = {n: built(n).cell for n in set(names) | set(TAP_GROUP)}
    sites = {n: built(n).spec.sites for n in cellmap}
    assert sum(sites[t] for t in TAP_GROUP) == T.TAP_GROUP_SITES
    top = Layout(name)
    rows = place_rows(names, sites)
    for r, row in enumerate(rows):
        flip = r % 2 == 1
        y = (r + 1) * T.HEIGHT if flip else r * T.HEIGHT
        spans = row_spans(row, sites)
        for nm, (x0, _) in zip(row, spans):
            top.place(cellmap[nm], x0, round(y, 3), mirror_x=flip)
        # VMID reaches the cells that use it as in the P&R flow: the row's met3 strap, a via2
        # onto each VMID track (the cells without VMID carry no track)
        T.vmid_strap(top, 0.0, spans[-1][1], r * T.HEIGHT + T.VMID_Y,
                     [sp for nm, sp in zip(row, spans) if cells.has_vmid_pin(nm)])
    return top, rows


def row_spans(row: list[str], sites: dict[str, int]) -> list[tuple[float, float]]:
    """(x0, x1) of each cell of a row of the array, abutting from x = 0."""
    out, x = [], 0
    for nm in row:
        out.append((round(x * T.SITE, 3), round((x + sites[nm]) * T.SITE, 3)))
        x += sites[nm]
    return out


def vmid_open(top: Layout, rows: list[list[str]], sites: dict[str, int]) -> list[str]:
    """Cells that carry the VMID track but have no via2 to their row's VMID strap ("r<row>c<k>
    name"). Hierarchical LVS cannot see this: inside a cell the VMID track and the VMID well
    share the port name, so the extractor joins them through the well and its tap."""
    v2 = [b for b in top.boxes if b.layer == "via2"]
    out = []
    for r, row in enumerate(rows):
        y = round((r * T.HEIGHT + T.VMID_Y) * 1000)
        for k, (nm, (x0, x1)) in enumerate(zip(row, row_spans(row, sites))):
            if cells.has_vmid_pin(nm) and not any(
                    round(x0 * 1000) <= b.x0 and b.x1 <= round(x1 * 1000) and b.y0 < y < b.y1 for b in v2):
                out.append(f"r{r}c{k} {nm}")
    return out


def pairs(names: list[str], sites: dict[str, int]) -> tuple[set, dict]:
    """(placeable ordered pairs, {unplaceable pair: reason})."""
    want, bad = set(), {}
    for a in names:
        for b in names:
            why = unplaceable(a, b, sites)
            if why:
                bad[(a, b)] = why
            else:
                want.add((a, b))
    return want, bad


def missing_pairs(names: list[str], rows: list[list[str]], sites: dict[str, int] | None = None) -> set[tuple[str, str]]:
    """Placeable ordered pairs (a, b) of the library that never touch in the array."""
    sites = sites or {n: built(n).spec.sites for n in set(names) | set(TAP_GROUP)}
    want, _ = pairs(names, sites)
    have = {(a, b) for row in rows for a, b in zip(row, row[1:])}
    return want - have


# -- LVS of the array ---------------------------------------------------------------------------

def supply_labels(top: Layout, rows: list[list[str]], width_of) -> None:
    """Top-level pins on every row's rails and VMID strap (at the row's left end), named by
    supply: the rows' rails are not joined by any wire in the array (that is the power grid's
    job), so the labels name them as the one net each supply is."""
    from .geom import snap
    for r, row in enumerate(rows):
        y0 = r * T.HEIGHT
        w = min(width_of(row[0]), 0.46)
        for net, layer, yc, h in (("VSS", "met1", 0.0, T.RAIL_W), ("VDD", "met1", T.HEIGHT, T.RAIL_W),
                                  ("VMID", "met3", T.VMID_Y, T.VMID_STRAP_W)):
            y = y0 + (T.HEIGHT - yc if r % 2 else yc)
            top.rect(layer, 0.0, snap(y - h / 2), w, snap(y + h / 2), purpose="pin")
            top.label(layer, net, snap(w / 2), snap(y))


def schematic(top_name: str, rows: list[list[str]], out: Path) -> int:
    """The array's netlist from its placement: every instance its cell's schematic subcircuit,
    connected in the cell's declared port order (cells.CellDef.ports; LVS fails a schematic
    that lists them otherwise), supplies shared, every signal pin a net of its own. Returns the
    instance count."""
    used = sorted({nm for row in rows for nm in row})
    parts = ["* abutment array, written from the placement by evtrit.abut (not from layout)\n"]
    for nm in used:
        text = cells.get(nm).cdl.read_text()
        parts.append(text if text.endswith("\n") else text + "\n")
    lines = [f".subckt {top_name} {' '.join(SUPPLIES)}"]
    k = 0
    for r, row in enumerate(rows):
        for c, nm in enumerate(row):
            conns = [p if p in SUPPLIES else f"r{r}c{c}_{p}" for p in cells.get(nm).ports]
            lines.append(f"X{nm}_r{r}c{c} {' '.join(conns)} {nm}")
            k += 1
    lines.append(".ends")
    out.write_text("".join(parts) + "\n".join(lines) + "\n")
    return k


def lvs_layout(top: Layout, rows: list[list[str]], workdir: Path):
    """Extract the array (with its supply labels) with Magic and compare it with the netlist
    written from the placement. Returns the netgen result."""
    from .verify import extract, lvs
    workdir.mkdir(parents=True, exist_ok=True)
    lay = Layout(top.name, list(top.boxes), list(top.labels), list(top.refs), ports=SUPPLIES)
    widths = {}

    def width_of(nm: str) -> float:
        if nm not in widths:
            widths[nm] = built(nm).spec.sites * T.SITE
        return widths[nm]
    supply_labels(lay, rows, width_of)
    g = workdir / f"{lay.name}.lvs.gds"
    lay.write_gds(g)
    ex = extract.extract(g, lay.name, workdir / "ext", parasitics=False)
    sch = workdir / f"{lay.name}.cdl"
    schematic(lay.name, rows, sch)
    return lvs.lvs(ex.lvs_spice, lay.name, sch, lay.name, workdir / "lvs", ports={lay.name: list(SUPPLIES)})


def check(names: list[str], workdir: Path, do_lvs: bool = True) -> dict:
    from .verify import klayout_drc, magic_drc
    t0 = time.time()
    top, rows = array(names)
    sites = {n: built(n).spec.sites for n in set(names) | set(TAP_GROUP)}
    workdir.mkdir(parents=True, exist_ok=True)
    g = workdir / f"{top.name}.gds"
    top.write_gds(g)
    miss = missing_pairs(names, rows, sites)
    vopen = vmid_open(top, rows, sites)
    _, bad = pairs(names, sites)
    times = {"build": round(time.time() - t0, 1)}

    def timed(key, fn, *args, **kw):
        t = time.time()
        r = fn(*args, **kw)
        times[key] = round(time.time() - t, 1)
        return r
    # the three tool runs are independent processes: run them side by side
    with ThreadPoolExecutor(3) as ex:
        fm = ex.submit(timed, "drc_magic", magic_drc.drc, g, top.name, workdir / "drc_magic")
        fk = ex.submit(timed, "drc_klayout", klayout_drc.drc, g, top.name, workdir / "drc_klayout", threads=2)
        fl = ex.submit(timed, "extract_lvs", lvs_layout, top, rows, workdir / "lvs") if do_lvs else None
        m, k = fm.result(), fk.result()
        lv = fl.result() if fl else None
    res = {"cells": len(names), "instances": len(top.refs), "rows": len(rows),
           "tap_policy": {"pitch_sites": T.TAP_PITCH_SITES, "group_sites": T.TAP_GROUP_SITES,
                          "max_run_sites": RUN_SITES},
           "pairs_placeable": len(names) ** 2 - len(bad),
           "missing_pairs": sorted(miss),
           "vmid_open": vopen,
           "unplaceable_pairs": [[a, b, why] for (a, b), why in sorted(bad.items())],
           "drc_magic": {"count": m.count, "rules": m.by_rule},
           "drc_klayout": {"count": k.count, "rules": k.by_rule}}
    ok = m.clean and k.clean and not miss and not vopen
    if lv is not None:
        res["lvs"] = {"clean": lv.clean, "summary": lv.summary()}
        ok = ok and lv.clean
    res["times_s"] = times
    res["ok"] = ok
    return res
