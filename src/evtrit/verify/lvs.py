"""netgen LVS with the kit's setup file against a schematic, and the port order of both sides.

netgen prints "Circuits match uniquely." even when device sizes differ; a clean result also
needs no "Property errors were found." line. Both are checked, and the device counts of the two
sides must be equal and non-zero.

netgen pairs the ports of two subcircuits by name ("Cell pin lists are equivalent") and so
passes a schematic whose .subckt line lists the same ports in another order. The port order is
part of a subcircuit: a netlist that instantiates it by position connects the wrong nets to a
schematic whose order differs. So every subcircuit of the schematic that is a cell of the library
must list the cell's ports in its declared order (cells.CellDef.ports, the Verilog model's
order), as must any other subcircuit whose order the caller declares, and the layout's top cell
when its order is declared (its labels' order, which Magic follows when it reads a cell's own
GDS; a subcell's order in a hierarchical extraction is not compared: KLayout writes a cell's
labels layer by layer).

A clean result also needs a schematic that is not an extraction: LVS of a layout against a
netlist taken from it proves nothing, so a schematic (or a file it includes) that carries a mark
of an extraction fails (provenance.extraction_marks)."""
from __future__ import annotations

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import pdk, provenance
from .extract import subckts
from .run import ToolError, run


@dataclass
class LvsResult:
    cell: str
    match: bool
    unique: bool
    property_errors: bool
    devices: tuple[int, int]
    nets: tuple[int, int]
    notes: list[str] = field(default_factory=list)
    empty: bool = False      # neither side has devices: only the pin lists are compared
    port_errors: list[str] = field(default_factory=list)   # port order against the declared one
    extraction_marks: list[str] = field(default_factory=list)   # the schematic's marks of an extraction

    @property
    def clean(self) -> bool:
        if self.port_errors or self.extraction_marks:
            return False
        if self.empty:
            return self.match
        return self.match and self.unique and not self.property_errors and self.devices[0] == self.devices[1] > 0

    def summary(self) -> str:
        if self.clean and self.empty:
            return f"LVS {self.cell}: no devices on either side, pin lists equivalent"
        if self.clean:
            return f"LVS {self.cell}: unique match ({self.devices[0]} devices, {self.nets[0]} nets)"
        why = []
        if not self.match:
            why.append("netlists do not match")
        elif not self.unique:
            why.append("match is not unique")
        if self.property_errors:
            why.append("property errors")
        if self.devices[0] != self.devices[1]:
            why.append(f"devices {self.devices[0]} vs {self.devices[1]}")
        why += [f"port order: {e}" for e in self.port_errors]
        if self.extraction_marks:
            more = len(self.extraction_marks) - 1
            why.append(f"the schematic is an extraction: {self.extraction_marks[0]}"
                       + (f" (and {more} more)" if more else ""))
        return f"LVS {self.cell}: FAIL ({'; '.join(why + self.notes)})"


def declared_ports() -> dict[str, list[str]]:
    """Every library cell's declared port order."""
    from .. import cells
    return {c.name: c.ports for c in cells.all_cells()}


def port_order_errors(layout_spice: Path, layout_cell: str, schematic: Path,
                      ports: dict[str, list[str]] | None = None) -> list[str]:
    """Where a subcircuit's port list differs from its declared order: every subcircuit of the
    schematic named in the declared orders (the library's cells and ``ports``), and the layout's
    top cell when its order is declared (SPICE names compare case-insensitively). Empty when all
    agree."""
    want = {k.lower(): list(v) for k, v in {**declared_ports(), **(ports or {})}.items()}
    sides = [("schematic", n, got) for n, got in subckts(schematic).items()]
    sides += [("layout", n, got) for n, got in subckts(layout_spice).items() if n.lower() == layout_cell.lower()]
    return [f"{side} {name} ({' '.join(got)}), declared ({' '.join(want[name.lower()])})"
            for side, name, got in sides if name.lower() in want and got != want[name.lower()]]


def lvs(layout_spice: Path, layout_cell: str, schematic: Path, schematic_cell: str, workdir: Path,
        ports: dict[str, list[str]] | None = None) -> LvsResult:
    """netgen's comparison and the port order (port_order_errors; ``ports``: the declared order
    of subcircuits that are not library cells, such as the top of a structure)."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    out = workdir / "lvs.out"
    js = workdir / "lvs.json"
    for f in (out, js):
        f.unlink(missing_ok=True)
    setup = pdk.tech_file(pdk.NETGEN_SETUP)
    log = run(["netgen", "-batch", "lvs", f"{Path(layout_spice).resolve()} {layout_cell}",
               f"{Path(schematic).resolve()} {schematic_cell}", str(setup), str(out), "-json"],
              workdir, "netgen.log")
    if not out.exists():
        raise ToolError(f"netgen wrote no report for {layout_cell}; see {workdir / 'netgen.log'}")
    text = out.read_text()
    final = text[text.rfind("Final result"):] if "Final result" in text else ""
    match = "Circuits match" in final or "Netlists match" in final
    unique = "match uniquely" in final
    prop = "Property errors were found" in text or "property errors" in final.lower()
    devs = (0, 0)
    nets = (0, 0)
    notes = []
    if js.exists():
        try:
            data = json.loads(js.read_text())
            top = [d for d in data if "devices" in d][-1]
            devs = tuple(sum(n for _, n in side) for side in top["devices"])
            nets = tuple(top.get("nets", [0, 0]))
            if top.get("badnets"):
                notes.append(f"{len(top['badnets'])} unmatched net group(s)")
            if top.get("badelements"):
                notes.append(f"{len(top['badelements'])} unmatched device group(s)")
        except (ValueError, IndexError, KeyError):
            notes.append("unreadable JSON report")
    else:
        m = re.findall(r"Circuit \d contains (\d+) devices", text)
        if len(m) >= 2:
            devs = (int(m[-2]), int(m[-1]))
    port_errors = port_order_errors(layout_spice, layout_cell, schematic, ports)
    marks = provenance.schematic_marks(Path(schematic))
    if "Final result" not in text:
        raise ToolError(f"netgen did not reach a result for {layout_cell}; see {out}")
    if "has no elements and/or nodes" in final:
        # a cell with no devices (tap, fill): netgen compares only the pins
        pins_ok = "Cell pin lists are equivalent" in text and "disconnected node" in text
        mism = "Cell pin lists for " in text and "altered to match" in text
        return LvsResult(layout_cell, pins_ok and not mism, pins_ok, False, (0, 0), (0, 0), notes, empty=True,
                         port_errors=port_errors, extraction_marks=marks)
    return LvsResult(layout_cell, match, unique, prop, devs, nets, notes, port_errors=port_errors,
                     extraction_marks=marks)
