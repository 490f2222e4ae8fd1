"""The index grids and limits of every library (identical at every corner), and a cell's load
grid: the x1 grid times the cell's drive."""
from __future__ import annotations

import re

SLEWS_NS = (0.01, 0.03, 0.08, 0.2, 0.5, 1.2)         # input transition, 20-80% (ns)
LOADS_X1_PF = (0.0005, 0.0025, 0.008, 0.025, 0.07)   # output load (pF) of a x1 drive; x N for drive N
MAX_TRANSITION_NS = 1.5                              # library default_max_transition
CONSTRAINT_SLEWS_NS = (0.01, 0.2, 1.2)               # setup/hold grid: D transition x CLK transition (ns)
CLOCK_PIN = "CLK"


def drive(c) -> int:
    """Drive strength N (load grid = N x the x1 grid): CellDef.drive if present, else _xN."""
    d = getattr(c, "drive", None)
    if d:
        return int(d)
    m = re.search(r"_x(\d+)$", c.name)
    return int(m.group(1)) if m else 1


def loads_pf(c) -> tuple[float, ...]:
    n = drive(c)
    return tuple(round(x * n, 6) for x in LOADS_X1_PF)
