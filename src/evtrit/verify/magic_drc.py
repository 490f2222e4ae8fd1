"""Magic DRC in the kit's full style: drc(full), counted from ``drc listall why`` over the cell's
bounding box grown by 2 um (errors at the cell's edge are marked just outside it)."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .run import ToolError, magic

TAG = re.compile(r"\(([^()]*)\)\s*$")


@dataclass
class DrcResult:
    tool: str
    cell: str
    count: int
    by_rule: dict[str, int] = field(default_factory=dict)   # rule name -> error boxes
    messages: dict[str, str] = field(default_factory=dict)  # rule name -> tool's text

    @property
    def clean(self) -> bool:
        return self.count == 0

    def summary(self) -> str:
        if self.clean:
            return f"{self.tool} DRC {self.cell}: clean"
        parts = ", ".join(f"{k} x{v}" for k, v in sorted(self.by_rule.items()))
        return f"{self.tool} DRC {self.cell}: {self.count} error(s): {parts}"


def rule_of(text: str) -> str:
    m = TAG.search(text.strip())
    return m.group(1).strip() if m else text.strip()


def drc(gds: Path, top: str, workdir: Path) -> DrcResult:
    gds = Path(gds).resolve()
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / "magic_drc.tcl"
    script.write_text(f"""
gds read {gds}
if {{[lsearch [cellname list allcells] {top}] < 0}} {{ puts "EVTRIT_NO_CELL"; quit -noprompt }}
load {top}
select top cell
set bb [box values]
puts "EVTRIT_BBOX $bb"
# Magic marks an error as a sliver beside the faulty shape: where that shape is the cell's edge
# (a width error of its outermost wire) the sliver lies outside the bounding box, so the box
# grows by more than the largest rule distance before checking and listing
box grow c 2um
drc style drc(full)
drc euclidean on
drc check
drc catchup
set res [drc listall why]
foreach {{why boxes}} $res {{ puts "EVTRIT_DRC [llength $boxes] $why" }}
puts "EVTRIT_END"
quit -noprompt
""")
    out = magic(script, workdir, "magic_drc.log")
    if "EVTRIT_NO_CELL" in out:
        raise ToolError(f"magic: cell {top} not found in {gds}")
    if "EVTRIT_END" not in out:
        raise ToolError(f"magic DRC did not finish for {top}; see {workdir / 'magic_drc.log'}")
    bb = re.search(r"EVTRIT_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)", out)
    if not bb or int(bb.group(3)) <= int(bb.group(1)) or int(bb.group(4)) <= int(bb.group(2)):
        raise ToolError(f"magic loaded an empty {top} from {gds}: nothing was checked")
    res = DrcResult("magic", top, 0)
    for line in out.splitlines():
        if line.startswith("EVTRIT_DRC "):
            _, n, why = line.split(" ", 2)
            r = rule_of(why)
            res.by_rule[r] = res.by_rule.get(r, 0) + int(n)
            res.messages[r] = why
            res.count += int(n)
    return res
