"""Routable cells: VMID's met2 track only in the cells that use VMID, in-cell met1 on
the P&R router's track grid, and pins with track crossings a router can land on. Each check has
its damaged case."""
import copy
import re
from pathlib import Path

import pytest

from evtrit import abut, cellgen, cells, template as T
from evtrit.views import lef as lefview

NAMES = [c.name for c in cells.all_cells()]
REPO = Path(__file__).parents[1]


def uses_vmid(name: str) -> bool:
    b = abut.built(name)
    return name == "tap_vmid" or any("VMID" in ch.items for ch in b.spec.chains)


@pytest.mark.parametrize("name", NAMES)
def test_vmid_track_only_in_cells_that_use_vmid(name):
    b = abut.built(name)
    assert T.has_vmid_track(b.cell) == uses_vmid(name)
    if not uses_vmid(name):
        # met2 stays free for the P&R router's vertical wires
        assert not [x for x in b.cell.boxes if x.layer == "met2"], name


def test_lef_vmid_pin_only_with_the_track():
    pins = lefview.parse_pins((REPO / "lib" / "evtrit.lef").read_text())
    for name in NAMES:
        assert ("VMID" in pins[name]) == uses_vmid(name), name
        if uses_vmid(name):
            assert {r[0] for r in pins[name]["VMID"]} == {"met2"}


@pytest.mark.parametrize("name", NAMES)
def test_in_cell_met1_on_the_track_grid(name):
    b = abut.built(name)
    assert b.met1_grid in b.spec.met1_grids or (not b.spec.chains and b.met1_grid == "tracks")
    assert cellgen.met1_off_grid(b.cell, b.met1_grid) == [], name


def listed(figure: str) -> set:
    """The `cell` / `cell.pin` names in the row of reports/not-yet-met.md for ``figure``."""
    text = (REPO / "reports" / "not-yet-met.md").read_text()
    row = [ln for ln in text.splitlines() if ln.startswith(f"| {figure} |")]
    return set(re.findall(r"`([\w.]+)`", row[0].split("|")[3])) if row else set()


def test_cells_off_the_track_grid_are_listed_as_not_yet_met():
    loose = {n for n in NAMES if abut.built(n).met1_grid != "tracks"}
    assert loose == listed("in-cell met1 on the track grid"), loose


def test_met1_off_the_grid_is_caught():
    lay = copy.deepcopy(abut.built("inv_x1").cell)
    assert cellgen.met1_off_grid(lay) == []
    lay.rect("met1", 0.6, 2.605, 0.9, 2.835)          # a landing centred between y tracks (2.72)
    lay.rect("met1", 0.85, 3.0, 0.99, 4.0)            # a vertical wire on an S/D column (0.92)
    bad = cellgen.met1_off_grid(lay)
    assert (0.6, 2.605, 0.9, 2.835) in bad and (0.85, 3.0, 0.99, 4.0) in bad
    # the loosest grid that dense cells may declare still keeps landings on the y tracks
    assert cellgen.met1_off_grid(lay, "jumpers") == [(0.6, 2.605, 0.9, 2.835)]


def test_met1_grid_limits():
    """Each limit of the grid check, just inside (passes) and just past (fails)."""
    base = abut.built("inv_x1").cell
    y, x = T.track_y(8), T.track_x(1)                  # 2.89, 0.69
    cases = [  # (box, off the grid?)
        ((0.5, y - 0.13, 0.8, y + 0.13), False),       # a landing 0.26 tall on a y track
        ((0.5, y - 0.135, 0.8, y + 0.135), True),      # 0.27 tall: reaches the next track
        ((0.5, y - 0.125, 0.8, y + 0.135), True),      # 0.26 tall, centred 5 nm off the track
        ((x - 0.07, 3.6, x + 0.07, 4.4), False),       # a vertical wire 0.14 wide on an x track
        ((x - 0.07, 3.6, x + 0.075, 4.4), True),       # 0.145 wide
        ((x - 0.065, 3.6, x + 0.075, 4.4), True),      # 0.14 wide, 5 nm off the track
    ]
    for box, off in cases:
        lay = copy.deepcopy(base)
        lay.rect("met1", *box)
        got = cellgen.met1_off_grid(lay)
        assert (tuple(round(v, 3) for v in box) in got) == off, (box, got)


def test_track_point_limits():
    x, y = T.track_x(1), T.track_y(4)
    h = T.CONTACT_HALF
    assert list(T.track_points([(x - h, y - h, x + h, y + h)], 3)) == [(x, y)]   # exactly the contact
    for d in ((0.005, 0, 0, 0), (0, 0.005, 0, 0), (0, 0, -0.005, 0), (0, 0, 0, -0.005)):
        r = (x - h + d[0], y - h + d[1], x + h + d[2], y + h + d[3])
        assert list(T.track_points([r], 3)) == [], r        # 5 nm short on one side


def test_vmid_via_positions():
    assert T.vmid_via_xs(0.0, 0.92) == [0.46]
    xs = T.vmid_via_xs(1.0, 23.08)                     # a 48-site cell: one per 5 um
    assert len(xs) == 4 and all(1.14 <= x <= 22.94 for x in xs)
    assert all(round(x * 1000) % 5 == 0 for x in xs)
    # one via per VMID_VIA_PITCH of track: a 10 um track takes two, 5 nm less takes one
    assert len(T.vmid_via_xs(0.0, 2 * T.VMID_VIA_PITCH)) == 2
    assert len(T.vmid_via_xs(0.0, 2 * T.VMID_VIA_PITCH - 0.005)) == 1


def crossings(name: str, pin: str) -> int:
    """Track intersections (x 0.23 + 0.46 i, y 0.17 + 0.34 k) whose contact square lies in the
    pin's li1: the points a P&R router can land an mcon on without an li1 jog."""
    b = abut.built(name)
    return len(set(T.track_points(b.pin_shapes[pin], b.spec.sites)))


def test_every_pin_has_a_track_crossing():
    for name in NAMES:
        for pin in cells.get(name).pins:
            assert crossings(name, pin) >= 1, f"{name}.{pin}"


def test_inputs_with_one_crossing_are_listed_as_not_yet_met():
    """Issue 10 asks for two track crossings on every input. The inputs that have fewer are
    exactly those of the row in reports/not-yet-met.md (it leaves the list when none is left)."""
    short = {f"{n}.{p}" for n in NAMES for p, d in cells.get(n).pins.items()
             if d == "input" and crossings(n, p) < 2}
    have = listed("inputs with two track crossings")
    assert have == short, f"not-yet-met lists {sorted(have)}, measured {sorted(short)}"


def test_outputs_with_met1_are_listed_as_not_yet_met():
    """Issue 10 asks for outputs on li1 where the kit's cells manage with li1 (they always do).
    The outputs whose pin still holds met1 are exactly those of the row in not-yet-met.md."""
    with_m1 = {f"{n}.{p}" for n in NAMES for p, d in cells.get(n).pins.items()
               if d == "output" and abut.built(n).pin_m1.get(p)}
    assert with_m1 == listed("outputs on li1"), sorted(with_m1)
