"""Each signal pin's levels. The cell definition (CellDef.levels: what every bench and the
characterizer drive) is held to the levels the cell's schematic states on its *.PINLEVELS line
(cells/schematic.py); the independent Liberty checker reads its levels from the schematic alone.
One regression over every cell, so a failure names the cell, and each pin of each cell damaged in
turn in the definition."""
from __future__ import annotations

import dataclasses
from types import SimpleNamespace

import pytest

from evtrit import cells
from evtrit.cells import schematic
from evtrit.charlib import CharError
from evtrit.charlib import run as charlib_run
from evtrit.libcheck import decks as D
from evtrit.libcheck import static as ST

ALL = [c.name for c in cells.all_cells()]
WITH_PINS = [c.name for c in cells.all_cells() if c.pins]
FULL, LO, HI, TERN = ("VSS", "VDD"), ("VSS", "VMID"), ("VMID", "VDD"), ("VSS", "VMID", "VDD")


@pytest.mark.parametrize("name", ALL)
def test_definition_states_the_schematics_levels(name):
    c = cells.get(name)
    assert schematic.problems(c) == []
    assert list(schematic.pin_levels(c.cdl)) == [p for p in schematic.ports(c.cdl) if p in c.pins]


def test_the_shifters_inputs_are_sub_rail_in_their_schematics():
    """spec, Phase 1 cells: VSS-VMID to full swing (ls_lo2full), VMID-VDD to full swing
    (ls_hi2full), the DCVS shifter's complementary VSS-VMID inputs."""
    got = {n: schematic.pin_levels(cells.get(n).cdl) for n in ("ls_lo2full", "ls_hi2full", "ls_dcvs")}
    assert got == {"ls_lo2full": {"A": LO, "Y": FULL}, "ls_hi2full": {"A": HI, "Y": FULL},
                   "ls_dcvs": {"A": LO, "B": LO, "Y": FULL}}


def damages(c):
    """(what, the definition with one pin's levels changed, that pin), for each pin in turn."""
    for p in c.pins:
        lv = c.levels(p)
        if lv == TERN:
            yield "ternary made binary", dataclasses.replace(
                c, ternary_pins=tuple(q for q in c.ternary_pins if q != p)), p
        elif lv != FULL:
            rails = {q: r for q, r in c.pin_rails.items() if q != p}
            yield "sub-rail levels lost", dataclasses.replace(c, pin_rails=rails), p
            yield "sub-rail levels moved", dataclasses.replace(c, pin_rails={**rails, p: HI if lv == LO else LO}), p
        else:
            yield "made sub-rail", dataclasses.replace(c, pin_rails={**c.pin_rails, p: LO}), p
            yield "made ternary", dataclasses.replace(c, ternary_pins=c.ternary_pins + (p,)), p


CASES = [(n, what, p) for n in WITH_PINS for what, _, p in damages(cells.get(n))]


@pytest.mark.parametrize("name,what,pin", CASES)
def test_one_pin_off_its_schematic_is_caught(name, what, pin):
    """One pin's levels changed in the definition (ls_lo2full without its pin_rails among them):
    the levels check names that pin alone, the characterizer refuses the cell before it simulates,
    and the checker still drives and decodes the pin at the schematic's levels."""
    c = cells.get(name)
    d = next(d for w, d, q in damages(c) if (w, q) == (what, pin))
    got = schematic.problems(d)
    want = f"{name} {pin}: levels {','.join(d.levels(pin))} in the cell definition, {','.join(c.levels(pin))} " \
           "in the schematic"
    assert got == [want]
    mp = pytest.MonkeyPatch()
    mp.setitem(cells.CELLS, name, d)
    try:
        with pytest.raises(CharError, match=f"{name} {pin}: levels"):
            charlib_run.run([name], 1, root=None, out=None)
        cor = D.Corner("tt", "tt", 25.0, 1.8)
        assert ST.supplies(d, pin) == c.levels(pin)
        assert [ST.volts(d, pin, lv, cor) for lv in ST.levels(d, pin)] == [cor.rail(s) for s in c.levels(pin)]
    finally:
        mp.undo()


def _cdl(tmp_path, line: str):
    f = tmp_path / "x.cdl"
    f.write_text(f"* x\n{line}\n.subckt x A Y VDD VSS VMID\nXMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    return f


@pytest.mark.parametrize("line,why", [
    ("", "none for A Y"),
    ("*.PINLEVELS A=VSS,VDD", "none for Y"),
    ("*.PINLEVELS A=VSS,VDD Y=VSS,VDD B=VSS,VDD", "B is not a signal port"),
    ("*.PINLEVELS A=VSS,VDD Y=VSS,VDD VDD=VSS,VDD", "VDD is not a signal port"),
    ("*.PINLEVELS A=VSS,VCC Y=VSS,VDD", "VCC is not a supply"),
    ("*.PINLEVELS A=VDD,VSS Y=VSS,VDD", "not two or three distinct"),
    ("*.PINLEVELS A=VSS Y=VSS,VDD", "not two or three distinct"),
    ("*.PINLEVELS A=VSS,VSS Y=VSS,VDD", "not two or three distinct"),
    ("*.PINLEVELS A=VSS,VMID,VDD,VDD Y=VSS,VDD", "not two or three distinct"),
    ("*.PINLEVELS A=VSS,VDD A=VSS,VMID Y=VSS,VDD", "A given levels twice"),
    ("*.PINLEVELS A Y=VSS,VDD", "'A' is not PIN=SUPPLY"),
    ("*.PINLEVELS A= Y=VSS,VDD", "'A=' is not PIN=SUPPLY"),
])
def test_a_levels_line_that_does_not_read_is_refused(tmp_path, line, why):
    """A schematic's levels line that leaves a signal port out, names a pin that is not one, or
    gives levels that are not two or three supplies from the lowest up: one line naming it."""
    f = _cdl(tmp_path, line)
    with pytest.raises(schematic.SchematicError, match=why) as e:
        schematic.pin_levels(f)
    assert "\n" not in str(e.value)
    c = SimpleNamespace(name="x", pins={"A": "input", "Y": "output"}, cdl=f, levels=lambda p: FULL)
    assert schematic.problems(c) == [str(e.value)]


def test_a_levels_line_just_right_reads(tmp_path):
    f = _cdl(tmp_path, "*.PINLEVELS A=VMID,VDD Y=VSS,VMID,VDD")
    assert schematic.pin_levels(f) == {"A": HI, "Y": TERN}
