"""Magic extraction: an LVS netlist (devices only) and a parasitic netlist (R and C) for ngspice.

The order of commands matters: with a common ordering Magic silently writes a netlist with no R
and no C, so the parasitic netlist is checked to really hold both."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .run import ToolError, magic_fixed


@dataclass
class Extraction:
    cell: str
    lvs_spice: Path
    pex_spice: Path
    ports: list[str]
    n_res: int
    n_cap: int
    n_dev: int


def subckts(spice: Path) -> dict[str, list[str]]:
    """Every subcircuit of a SPICE file, by name as written -> its ports in order."""
    text = re.sub(r"\n\+", " ", Path(spice).read_text())
    return {m.group(1): [p for p in m.group(2).split() if "=" not in p]
            for m in re.finditer(r"^\.subckt\s+(\S+)(.*)$", text, re.M | re.I)}


def subckt_ports(spice: Path, cell: str) -> list[str]:
    """The ports of subcircuit ``cell`` (SPICE names are case-insensitive)."""
    for name, ports in subckts(spice).items():
        if name.lower() == cell.lower():
            return ports
    raise ToolError(f"no .subckt {cell} in {spice}")


def count(spice: Path, kind: str) -> int:
    return len(re.findall(rf"^{kind}\S*\s", Path(spice).read_text(), re.M))


def check_parasitics(pex: Path, top: str) -> tuple[int, int]:
    """A parasitic netlist with devices must hold R and C elements, else the extraction went
    wrong (Magic's silent failure with a common command order)."""
    n_dev, n_res, n_cap = count(pex, "X"), count(pex, "R"), count(pex, "C")
    if n_dev and (n_res == 0 or n_cap == 0):
        raise ToolError(f"parasitic netlist of {top} holds {n_res} R and {n_cap} C: extraction went wrong")
    return n_res, n_cap


def extract(gds: Path, top: str, workdir: Path, parasitics: bool = True,
            no_resistance: tuple[str, ...] = ()) -> Extraction:
    """Magic extraction: the LVS netlist, and with ``parasitics`` the netlist with R and C.
    ``no_resistance``: nets extracted with their capacitance but without resistance networks
    (a structure's supply nets: its bench drives them from ideal sources at the pins)."""
    gds = Path(gds).resolve()
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    lvs = workdir / f"{top}.lvs.spice"
    pex = workdir / f"{top}.pex.spice"
    for f in (lvs, pex):
        f.unlink(missing_ok=True)
    # one net per `extresist ignore` (Magic keeps only the first name of a list)
    ignore = "".join(f"extresist ignore {n}\n" for n in no_resistance)
    pex_cmds = f"""
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
{ignore}
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {pex.name}
""" if parasitics else ""
    # file names relative to the run's private folder (run.magic_fixed: the same bytes every run)
    script = f"""
gds read layout.gds
if {{[lsearch [cellname list allcells] {top}] < 0}} {{ puts "EVTRIT_NO_CELL"; quit -noprompt }}
load {top}
select top cell
extract path .
{pex_cmds if parasitics else "extract all"}
ext2spice lvs
ext2spice extresist off
ext2spice cthresh infinite
ext2spice -o {lvs.name}
puts "EVTRIT_END"
quit -noprompt
"""
    out = magic_fixed(script, {"layout.gds": gds}, workdir, "magic_extract.log")
    if "EVTRIT_NO_CELL" in out:
        raise ToolError(f"magic: cell {top} not found in {gds}")
    if "EVTRIT_END" not in out or not lvs.exists():
        raise ToolError(f"magic extraction failed for {top}; see {workdir / 'magic_extract.log'}")
    n_res = n_cap = 0
    n_dev = count(lvs, "X")
    if parasitics:
        if not pex.exists():
            raise ToolError(f"magic wrote no parasitic netlist for {top}")
        n_res, n_cap = check_parasitics(pex, top)
    return Extraction(top, lvs, pex if parasitics else lvs, subckt_ports(lvs, top), n_res, n_cap, n_dev)
