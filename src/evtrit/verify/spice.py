"""ngspice on the kit's combined model library, at the kit's named corners.

Every bench that measures power uses ``.option method=gear reltol=1e-4`` (trapezoidal
integration rings on supply currents) and gmin 1e-15 (the default 1e-12 inflates pA leakage)."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .. import pdk
from .run import ToolError, run


@dataclass(frozen=True)
class Corner:
    name: str      # the kit's Liberty corner name, e.g. tt_025C_1v80
    lib: str       # section of combined/sky130.lib.spice
    temp: float
    vdd: float

    @property
    def vmid(self) -> float:
        return self.vdd / 2


CORNERS = {
    "tt": Corner("tt_025C_1v80", "tt", 25.0, 1.80),
    "ss": Corner("ss_100C_1v60", "ss", 100.0, 1.60),
}


def corner(name: str) -> Corner:
    for k, c in CORNERS.items():
        if name in (k, c.name):
            return c
    raise KeyError(f"unknown corner {name!r} (known: {', '.join(CORNERS)})")


def header(c: Corner, power: bool = True) -> str:
    opts = ".option method=gear reltol=1e-4 gmin=1e-15" if power else ".option reltol=1e-4"
    return (f"* corner {c.name}: {c.lib} models, {c.temp:g} C, VDD {c.vdd:g} V\n"
            f".include {pdk.spice_models(c.lib)}\n.temp {c.temp:g}\n{opts}\n")


def supplies(c: Corner) -> str:
    return (f"VVDD VDD 0 {c.vdd:g}\nVVSS VSS 0 0\nVVMID VMID 0 {c.vmid:g}\n")


def instance(name: str, cell: str, ports: list[str], conn: dict[str, str]) -> str:
    """Instantiate an extracted subcircuit connecting by port name (Magic's port order is arbitrary)."""
    missing = [p for p in ports if p not in conn]
    if missing:
        raise ToolError(f"bench for {cell} leaves port(s) {missing} unconnected")
    return f"X{name} {' '.join(conn[p] for p in ports)} {cell}\n"


_MEAS = re.compile(r"^\s*([A-Za-z_][\w.()#]*)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)", re.M)
_FATAL = ("could not find a valid modelname", "Error on line", "fatal error", "unknown subckt",
          "no such vector", "Too few parameters", "Error: ", "simulation(s) aborted", "Timestep too small")


def run_deck(deck: str, workdir: Path, name: str) -> tuple[dict[str, float], str]:
    """Run one ngspice deck in batch mode; returns the measured values (lines 'name = value')
    and the log. Raises on the simulator's errors instead of returning empty numbers."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    f = workdir / f"{name}.sp"
    f.write_text(deck)
    out = run(["ngspice", "-b", f.name], workdir, f"{name}.log", timeout=3600)
    for bad in _FATAL:
        if bad.lower() in out.lower():
            line = next((ln for ln in out.splitlines() if bad.lower() in ln.lower()), bad)
            raise ToolError(f"ngspice ({name}): {line.strip()}")
    vals = {}
    for m in _MEAS.finditer(out):
        vals[m.group(1).lower()] = float(m.group(2))
    return vals, out


def read_wrdata(path: Path, sep: str | None = None) -> list[list[float]]:
    """Columns of an ngspice wrdata file (x, y pairs per vector), or of a CSV file (``sep=","``);
    lines that are not numbers (a header) are left out."""
    rows = []
    for line in Path(path).read_text().splitlines():
        parts = line.replace(sep, " ").split() if sep else line.split()
        if parts:
            try:
                rows.append([float(p) for p in parts])
            except ValueError:
                continue
    return rows
