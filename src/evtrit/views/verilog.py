"""Verilog: each cell's functional model (cells/verilog/NAME.v, a source file) and a generated
blackbox stub for P&R flows, where a ternary pin is one wire. Both declare the cell's ports in
its port order (cells.CellDef.ports), the supplies under USE_POWER_PINS."""
from __future__ import annotations

import re

from ..cells import SUPPLIES, CellDef


def stub(c: CellDef) -> str:
    pins = [p for p in c.ports if p not in SUPPLIES]
    supplies = ", ".join(p for p in c.ports if p in SUPPLIES)
    body = [f"(* blackbox *)\nmodule {c.name} ({', '.join(pins)}"
            + "\n`ifdef USE_POWER_PINS\n  " + (", " if pins else "") + supplies + "\n`endif\n);"]
    for p in pins:
        body.append(f"  {c.pins[p]} {p};")
    body.append(f"`ifdef USE_POWER_PINS\n  inout {supplies};\n`endif")
    body.append("endmodule\n")
    return "\n".join(body)


def module_ports(text: str, name: str) -> list[str]:
    """The port list of module ``name`` in Verilog source, in order, with every `ifdef branch
    taken (the power pins included)."""
    m = re.search(rf"\bmodule\s+{re.escape(name)}\s*\((.*?)\)\s*;", re.sub(r"//[^\n]*", "", text), re.S)
    if not m:
        raise ValueError(f"no module {name}")
    body = re.sub(r"`\w+(\s+USE_POWER_PINS)?", " ", m.group(1))
    return re.findall(r"[A-Za-z_]\w*", body)


def library_stubs() -> str:
    from .. import cells
    return ("// evtrit blackbox stubs for P&R flows: one wire per pin (a ternary pin is one wire).\n"
            "// Generated from the cell definitions; functional models are in cells/verilog/.\n"
            + "\n".join(stub(c) for c in cells.all_cells()))
