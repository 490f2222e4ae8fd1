"""The cell library: every cell's layout source, schematic and Verilog model.

=========================  ======================================  ===============================
what                        where                                   example
=========================  ======================================  ===============================
layout source (Python)      src/evtrit/cells/<family>.py            binary.py: inv_x1
schematic (source file)     src/evtrit/cells/cdl/<cell>.cdl         cdl/inv_x1.cdl
pin levels                  the schematic's *.PINLEVELS line        A=VSS,VMID Y=VSS,VDD
Verilog model / stub        src/evtrit/cells/verilog/<cell>.v       verilog/inv_x1.v
bench (extracted netlist)   src/evtrit/bench/<kind>.py              bench/logic.py
=========================  ======================================  ===============================
"""
from __future__ import annotations

import functools
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

HERE = Path(__file__).parent
# the supplies every cell has as ports, after its signal pins, in this order
SUPPLIES = ("VDD", "VSS", "VMID")


@dataclass
class CellDef:
    name: str
    family: str             # taps / fill / ties / drive / addressing / isolation / ternary / shifters
    draw: Callable          # () -> cellgen.Built: the layout source (use build())
    doc: str
    bench: str              # "logic", "tie", "decap", "fill", "tap", "ternary", "shifter"
    pins: dict[str, str] = field(default_factory=dict)   # signal pin -> direction
    ternary_pins: tuple[str, ...] = ()                    # pins that carry three levels
    truth: dict = field(default_factory=dict)             # input levels -> output levels
    row: bool = True        # a row cell for P&R (all are, today)
    sim_pins: dict[str, str] | None = None   # directions as the benches drive them (inout pins)
    legal: Callable | None = None            # input vectors the cell is specified for
    # binary pins that swing between other supplies than VSS..VDD (a level shifter's sub-rail
    # input): pin -> (rail of 0, rail of 1), e.g. {"A": ("VSS", "VMID")}
    pin_rails: dict[str, tuple[str, str]] = field(default_factory=dict)
    # level of the other inputs while one input is swept (e.g. an isolation enable held off)
    pass_levels: dict[str, str] = field(default_factory=dict)
    # an input driven as the complement of another (a DCVS shifter's B = not A): pin -> pin
    complement: dict[str, str] = field(default_factory=dict)

    def levels(self, pin: str) -> tuple[str, ...]:
        """The supplies of a signal pin's levels, lowest first: VSS, VMID, VDD for a ternary pin
        (T, 0, +1); a binary pin's rails of 0 and 1. Its schematic states the same
        (schematic.problems holds the two equal)."""
        if pin in self.ternary_pins:
            return ("VSS", "VMID", "VDD")
        return tuple(self.pin_rails.get(pin, ("VSS", "VDD")))

    def rail_fraction(self, pin: str, bit: str) -> float:
        """Drive level of a binary pin's value as a fraction of VDD."""
        lo, hi = self.levels(pin)
        return RAIL_FRACTION[hi if bit == "1" else lo]

    @property
    def ports(self) -> list[str]:
        """The cell's port order: its signal pins in the order defined, then VDD, VSS, VMID. The
        Verilog model declares its ports in this order, the schematic's .subckt line lists them
        so (LVS fails otherwise), the layout's labels come in this order (Magic numbers a GDS
        cell's ports by its labels' order) and every netlist of ours that instantiates the cell
        by position connects them so."""
        return list(self.pins) + list(SUPPLIES)

    def build(self):
        """The cell's layout (cellgen.Built), its labels written in the port order."""
        b = self.draw()
        b.cell.ports = tuple(self.ports)
        return b

    @property
    def bench_pins(self) -> dict[str, str]:
        return self.sim_pins or self.pins

    @property
    def cdl(self) -> Path:
        return HERE / "cdl" / f"{self.name}.cdl"

    @property
    def verilog(self) -> Path:
        return HERE / "verilog" / f"{self.name}.v"


RAIL_FRACTION = {"VSS": 0.0, "VMID": 0.5, "VDD": 1.0}
CELLS: dict[str, CellDef] = {}


def register(c: CellDef) -> CellDef:
    if c.name in CELLS:
        raise ValueError(f"cell {c.name} registered twice")
    CELLS[c.name] = c
    return c


def get(name: str) -> CellDef:
    _load()
    try:
        return CELLS[name]
    except KeyError:
        raise KeyError(f"unknown cell {name!r}; `evtrit list` shows the library") from None


@functools.lru_cache(maxsize=None)
def has_vmid_pin(name: str) -> bool:
    """Whether the cell carries the VMID met2 track (a VMID pin in its LEF and Liberty): the
    cells with a device terminal on VMID and the VMID-well tap (docs/template.md)."""
    from .. import template as T
    return T.has_vmid_track(get(name).build().cell)


def all_cells() -> list[CellDef]:
    _load()
    return list(CELLS.values())


_loaded = False


def _load() -> None:
    global _loaded
    if _loaded:
        return
    _loaded = True
    from . import physical, binary, sequential, ternary  # noqa: F401  (registration side effects)
