"""Decks of the independent checker: corner header, the extracted cell, running ngspice.

The corner comes from the Liberty itself (``Corner.from_library``): library name
``evtrit_tt_025C_1v80`` -> model section ``tt`` of ``$PDK_ROOT/$PDK/libs.tech/combined/
sky130.lib.spice`` (its parameters and continuous models, ``pdk.spice_models``), temperature from ``operating_conditions``, VDD from ``nom_voltage``,
VMID = VDD / 2. Every deck runs one ngspice in batch mode with one thread (``.spiceinit`` in
its directory, OMP_NUM_THREADS=1) and measures with ngspice's own ``meas``/``op`` in a
``.control`` block; values come back as ``name = value`` lines.

The extracted netlist (Magic, with R and C) is the one thing shared with the characterizer; its
elements are written in a canonical (sorted) order so that a re-extraction cannot move the last
digit. Ports are connected by name.
"""
from __future__ import annotations

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import pdk
from ..verify.run import put_spiceinit

# the Liberty grid the checker simulates (the spec's grid; compare.py checks the Liberty has it)
SLEWS = (0.01, 0.03, 0.08, 0.2, 0.5, 1.2)                 # ns, 20-80 %
LOADS_X1 = (0.0005, 0.0025, 0.008, 0.025, 0.07)           # pF, times the drive N of _xN
CONSTRAINT_SLEWS = (0.01, 0.2, 1.2)                        # ns (D slew x CLK slew)
SEQ_LOAD = 0.0025                                          # pF, Q load of setup/hold
# largest time step of a transient run, each point its own run: against a 1 ps step a 0.35 ns
# output edge (ls_lo2full, tt) measures 1.3 % short at 25 ps and 5 % short at 50 ps
TSTEP = "25p"
RAILS = ("VSS", "VMID", "VDD")
# How the checker measures; the Liberty's header must state the same (declared.header_points).
DELAY_AT = 0.5                # delay: from 50 % of the input's swing to 50 % of the output's
SLEW_LO, SLEW_HI = 0.2, 0.8   # a slew (table index and transition): 20 % to 80 % of the swing,
SLEW_DERATE = 1.0             # as measured (no derate)
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "capacitive_load_unit": "1,pf",
         "leakage_power_unit": "1nW"}       # energies in V x pF = pJ
MAX_TRANSITION = 1.5          # ns, the limit of max_capacitance (spec, Timing setup of the P&R flow)
SPICEINIT = ("* evtrit.libcheck: one thread per ngspice; the kit's spinit settings (fast loading)\n"
             "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")


class SimError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str          # tt_025C_1v80
    process: str       # section of the combined model library
    temp: float
    vdd: float

    @property
    def vmid(self) -> float:
        return self.vdd / 2

    def rail(self, name: str) -> float:
        return {"VSS": 0.0, "VMID": self.vmid, "VDD": self.vdd}[name]

    @classmethod
    def from_library(cls, lib) -> "Corner":
        return cls(lib.corner_name, lib.process, lib.temperature, lib.voltage)


def drive(cell: str) -> int:
    m = re.search(r"_x(\d+)$", cell)
    return int(m.group(1)) if m else 1


def loads(cell: str) -> tuple[float, ...]:
    return tuple(round(x * drive(cell), 9) for x in LOADS_X1)


def grid_points(xs, ys=None) -> list[tuple]:
    """The points the checker simulates for a table over index_1 = ``xs`` (and index_2 = ``ys``):
    every index point of the table (tags ``s<i>l<j>``, or ``s<i>`` for a one-index table) and one
    interior point off the grid (``mid``: the geometric middle of the 3rd and 4th index of each
    axis, or of the 1st and 2nd where an axis has three). A wrong entry anywhere in a table is
    then compared with a measurement of its own."""
    def middle(v):
        k = 2 if len(v) > 3 else 0
        return round(math.sqrt(v[k] * v[k + 1]), 9)
    if ys is None:
        return [(f"s{i}", x) for i, x in enumerate(xs)] + [("mid", middle(xs))]
    return [(f"s{i}l{j}", x, y) for i, x in enumerate(xs) for j, y in enumerate(ys)] + [
        ("mid", middle(xs), middle(ys))]


def top_slew(tag: str) -> bool:
    """A point of ``grid_points`` at the largest input slew (max_capacitance; the pass-gate test)."""
    return tag.startswith(f"s{len(SLEWS) - 1}l")


def model_lib(section: str) -> Path:
    """The kit's models of a section of its combined library (``pdk.spice_models``: the
    section's parameters and continuous models, where they lie)."""
    try:
        return pdk.spice_models(section)
    except pdk.PdkError as e:
        raise SimError(str(e)) from None


def header(corner: Corner, title: str) -> list[str]:
    return [f"* evtrit.libcheck {title} at {corner.name}",
            f".include {model_lib(corner.process)}",
            f".temp {corner.temp:g}",
            ".option method=gear reltol=1e-4 gmin=1e-15 trtol=1"]


@dataclass
class Extracted:
    cell: str
    spice: Path        # canonical subckt file
    ports: list[str]


def extract(cell: str, workdir: Path) -> Extracted:
    """Magic extraction with R and C of the cell's layout (the same flow as every bench)."""
    from ..flow import extracted
    workdir = Path(workdir).resolve()
    _, e = extracted(cell, workdir)
    text = re.sub(r"\n\+", " ", Path(e.pex_spice).read_text())
    out, body, inside = [], [], False
    for ln in text.splitlines():
        if ln.lower().startswith(".subckt"):
            inside = True
            out.append(ln)
        elif ln.lower().startswith(".ends"):
            inside = False
            out += sorted(body) + [ln]
            body = []
        elif inside and ln.strip() and not ln.startswith("*"):
            body.append(ln)
    canon = workdir / f"{cell}.sub.spice"
    canon.write_text("\n".join(out) + "\n")
    return Extracted(cell, canon, list(e.ports))


def device_rails(x: Extracted) -> list[str]:
    """The supplies that a device terminal of the extracted cell connects to (a node ``VMID.t2``
    of the R network is VMID)."""
    used = set()
    for ln in x.spice.read_text().splitlines():
        w = ln.split()
        if w and w[0][:1] in "XxMm" and len(w) > 5:
            used |= {t.split(".")[0] for t in w[1:5]}
    return [r for r in RAILS if r in used]


def instance(name: str, x: Extracted, conn: dict[str, str]) -> str:
    missing = [p for p in x.ports if p not in conn]
    if missing:
        raise SimError(f"{x.cell}: port(s) {missing} left unconnected")
    return f"X{name} {' '.join(conn[p] for p in x.ports)} {x.cell}"


def pwl(points: list[tuple[float, float]]) -> str:
    """PWL source text from (time ns, volts) points."""
    for (t0, _), (t1, _) in zip(points, points[1:]):
        if t1 <= t0:
            raise SimError(f"PWL times not increasing: {t0} ns then {t1} ns")
    return "PWL(" + " ".join(f"{t:.10g}n {v:.6g}" for t, v in points) + ")"


def alter_pwl(source: str, points: list[tuple[float, float]]) -> str:
    """A control line that sets a PWL source (as ``pwl`` writes it) to new (time ns, volts) points
    between transient runs."""
    pwl(points)
    return f"alter @{source.lower()}[pwl] = [ " + " ".join(f"{t * 1e-9:.10g} {v:.6g}" for t, v in points) + " ]"


class Values(dict):
    """Measured values by name (ngspice prints names in lower case)."""
    def __getitem__(self, k):
        return dict.__getitem__(self, k.lower())

    def get(self, k, d=None):
        return dict.get(self, k.lower(), d)


_VAL = re.compile(r"^\s*([a-z_][\w]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", re.M)
_FATAL = ("could not find a valid modelname", "error on line", "fatal error", "unknown subckt",
          "too few parameters", "simulation(s) aborted", "timestep too small", "singular matrix",
          "no such vector")


def run(lines: list[str], workdir: Path, name: str, timeout: int = 1800) -> dict[str, float]:
    """Run one deck; returns every ``name = value`` the control block printed (lower case).
    A failed measurement is simply absent; the simulator's own errors raise."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    put_spiceinit(workdir, SPICEINIT)
    deck = workdir / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n.end\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        p = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True, timeout=timeout, env=env)
    except FileNotFoundError:
        raise SimError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimError(f"ngspice {name} timed out after {timeout} s") from None
    (workdir / f"{name}.log").write_text(p.stdout)
    low = p.stdout.lower()
    for bad in _FATAL:
        if bad in low:
            line = next(ln for ln in p.stdout.splitlines() if bad in ln.lower())
            raise SimError(f"ngspice {name} ({workdir}): {line.strip()}")
    if "evtrit_done" not in low:
        raise SimError(f"ngspice {name} did not finish; see {workdir / (name + '.log')}")
    return {m.group(1).lower(): float(m.group(2)) for m in _VAL.finditer(p.stdout)}


@dataclass
class Part:
    """One cell's share of a batch deck: elements, op lets, pull resistors, transient runs."""
    elements: list
    op_lets: list
    pulls: list            # (resistor name, let name of the dn/up read, node)
    runs: list             # per transient run: (alter lines before it, meas lines after it)
    tstop: float           # ns
    info: dict
