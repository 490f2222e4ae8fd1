"""The abutment array: the tap policy of its rows, both DRC decks and LVS of the whole array, and
a short across a cell boundary (an li1 bridge between two signal pins) that only LVS can see."""
import re
from pathlib import Path

import pytest

from evtrit import abut, cells, template as T
from evtrit.flow import TAP_GROUP
from evtrit.geom import Layout

NAMES = [c.name for c in cells.all_cells()]


@pytest.fixture(scope="module")
def arr():
    top, rows = abut.array(NAMES)
    sites = {n: abut.built(n).spec.sites for n in set(NAMES) | set(TAP_GROUP)}
    return top, rows, sites


def test_runs_between_tap_groups_follow_the_tap_policy(arr):
    _, rows, sites = arr
    runs = abut.run_lengths(rows, sites)
    assert runs and max(runs) <= T.TAP_RUN_SITES
    # the measure itself sees a run that is too long
    assert max(abut.run_lengths([list(TAP_GROUP) + ["sti_subrail", "sti"] + list(TAP_GROUP)], sites)) \
        > T.TAP_RUN_SITES


def test_every_placeable_pair_is_covered_and_the_rest_explained(arr):
    _, rows, sites = arr
    want, bad = abut.pairs(NAMES, sites)
    assert abut.missing_pairs(NAMES, rows, sites) == set()
    assert len(want) + len(bad) == len(NAMES) ** 2
    for (a, b), why in bad.items():
        assert sites[a] + sites[b] > T.TAP_RUN_SITES and str(T.TAP_RUN_SITES) in why
        assert a != TAP_GROUP[-1] and b != TAP_GROUP[0]
    # a cell next to itself wherever it fits
    assert all((n, n) in want for n in NAMES if 2 * sites[n] <= T.TAP_RUN_SITES)


def test_tap_policy_is_the_flows():
    """flow/openroad/common.tcl keeps its own numbers: they must name the same policy."""
    tcl = (Path(__file__).parents[1] / "flow" / "openroad" / "common.tcl").read_text()
    pitch_um = float(re.search(r"set TAP_PITCH ([\d.]+)", tcl).group(1))
    group = int(re.search(r"set GROUP_SITES\s+(\d+)", tcl).group(1))
    site = float(re.search(r"set SITE_W\s+([\d.]+)", tcl).group(1))
    assert int(pitch_um / site + 1e-9) == T.TAP_PITCH_SITES
    assert group == T.TAP_GROUP_SITES and site == T.SITE


def _li1(cell: Layout) -> list[tuple[int, int, int, int]]:
    return [(b.x0, b.y0, b.x1, b.y1) for b in cell.boxes if b.layer == "li1" and b.purpose == "drawing"]


def _overlaps(a, b) -> bool:
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def find_bridge(top: Layout):
    """An li1 rectangle (top-level nm) across the boundary of two abutting instances of an
    unflipped row that touches li1 of exactly one signal pin on each side and nothing else.
    Returns (rect, left cell, pin, right cell, pin)."""
    refs = sorted((r for r in top.refs if not r.mirror_x), key=lambda r: (r.y, r.x))
    for a, b in zip(refs, refs[1:]):
        if a.y != b.y:
            continue
        ba, bb = abut.built(a.cell.name), abut.built(b.cell.name)
        if not ba.pin_shapes or not bb.pin_shapes:
            continue
        li_a = [(x0 + a.x, y0 + a.y, x1 + a.x, y1 + a.y) for x0, y0, x1, y1 in _li1(a.cell)]
        li_b = [(x0 + b.x, y0 + b.y, x1 + b.x, y1 + b.y) for x0, y0, x1, y1 in _li1(b.cell)]
        for p, rp in ba.pin_shapes.items():
            for q, rq in bb.pin_shapes.items():
                pa = {(round(r[0] * 1000) + a.x, round(r[1] * 1000) + a.y, round(r[2] * 1000) + a.x,
                       round(r[3] * 1000) + a.y) for r in rp}
                pb = {(round(r[0] * 1000) + b.x, round(r[1] * 1000) + b.y, round(r[2] * 1000) + b.x,
                       round(r[3] * 1000) + b.y) for r in rq}
                for ra in sorted(pa, key=lambda r: -r[2]):
                    for rb in sorted(pb, key=lambda r: r[0]):
                        y0, y1 = max(ra[1], rb[1]), min(ra[3], rb[3])
                        if y1 - y0 < 170:
                            continue
                        br = (ra[2] - 100, y0, rb[0] + 100, y0 + 170)
                        hit_a = {r for r in li_a if _overlaps(r, br)}
                        hit_b = {r for r in li_b if _overlaps(r, br)}
                        if hit_a and hit_b and hit_a <= pa and hit_b <= pb:
                            return br, a.cell.name, p, b.cell.name, q
    raise AssertionError("no pair of pins to bridge in the array")


def test_array_is_clean(tmp_path):
    r = abut.check(NAMES, tmp_path)
    assert r["drc_magic"]["count"] == 0, r["drc_magic"]
    assert r["drc_klayout"]["count"] == 0, r["drc_klayout"]
    assert r["missing_pairs"] == []
    assert r["lvs"]["clean"], r["lvs"]
    assert r["ok"]


def test_bridge_across_boundary_is_caught(arr, tmp_path):
    top, rows, _ = arr
    br, ca, p, cb, q = find_bridge(top)
    dam = Layout(top.name, list(top.boxes), list(top.labels), list(top.refs))
    dam.rect("li1", br[0] / 1000, br[1] / 1000, br[2] / 1000, br[3] / 1000)
    lv = abut.lvs_layout(dam, rows, tmp_path)
    assert not lv.clean, f"li1 bridge {ca}.{p} -> {cb}.{q} at {br} not caught: {lv.summary()}"
    # caught as what it is: two nets of the placement merged into one
    assert not lv.match and lv.nets[0] == lv.nets[1] - 1, lv


def test_cell_schematic_with_ports_swapped_is_caught(arr, tmp_path, monkeypatch):
    """The array's netlist connects every instance in its cell's declared port order; with one
    cell's schematic listing two ports swapped, the array's LVS fails and names that schematic
    (netgen alone matches: every signal pin of the array is a net of its own)."""
    from damaged import ports_swapped_library
    top, rows, _ = arr
    monkeypatch.setattr(cells, "HERE", ports_swapped_library(tmp_path / "lib", "nand2_x1", "A", "B"))
    lv = abut.lvs_layout(top, rows, tmp_path / "w")
    assert not lv.clean and "port order" in lv.summary(), lv.summary()
    assert lv.port_errors == ["schematic nand2_x1 (B A Y VDD VSS VMID), declared (A B Y VDD VSS VMID)"], lv


def test_vmid_cell_left_off_its_strap_is_caught(arr):
    """Only the cells that use VMID carry the VMID track; each reaches its row's VMID strap
    through its own via2 (template.vmid_strap). A cell left without it is listed by the array's
    VMID check (abut.vmid_open; hierarchical LVS cannot see it, see there)."""
    top, rows, sites = arr
    assert abut.vmid_open(top, rows, sites) == []
    row = rows[0]
    k = next((k for k, nm in enumerate(row) if nm != "tap_vmid" and cells.has_vmid_pin(nm)), None)
    assert k is not None, "no cell that uses VMID in row 0"
    nm, (x0, x1) = row[k], abut.row_spans(row, sites)[k]
    x0, x1 = x0 * 1000, x1 * 1000
    y = round(T.VMID_Y * 1000)
    vias = [b for b in top.boxes if b.layer == "via2" and x0 <= b.x0 and b.x1 <= x1 and b.y0 < y < b.y1]
    assert vias
    dam = Layout(top.name, [b for b in top.boxes if not any(b is v for v in vias)], list(top.labels), list(top.refs))
    assert abut.vmid_open(dam, rows, sites) == [f"r0c{k} {nm}"]
