"""Waveform arithmetic on ngspice wrdata columns (piecewise linear between time points)."""
from __future__ import annotations

from pathlib import Path


def read_wrdata(path: Path) -> dict[str, list[float]]:
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    cols = [[] for _ in names]
    for ln in lines[1:]:
        parts = ln.split()
        if len(parts) == len(names):
            for k, x in enumerate(parts):
                cols[k].append(float(x))
    return {n.lower(): col for n, col in zip(names, cols)}


def crossing(t, v, level: float, t_from: float, rising: bool) -> float | None:
    for k in range(1, len(t)):
        if t[k] <= t_from:
            continue
        a, b = v[k - 1], v[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return t[k - 1] + (level - a) * (t[k] - t[k - 1]) / (b - a)
    return None


def integral(t, y, t0: float, t1: float) -> float:
    s = 0.0
    for k in range(1, len(t)):
        a, b = max(t[k - 1], t0), min(t[k], t1)
        if b <= a:
            continue
        dt = t[k] - t[k - 1]
        ya = y[k - 1] + (y[k] - y[k - 1]) * (a - t[k - 1]) / dt
        yb = y[k - 1] + (y[k] - y[k - 1]) * (b - t[k - 1]) / dt
        s += (ya + yb) / 2 * (b - a)
    return s


def value_at(t, y, t0: float) -> float:
    for k in range(1, len(t)):
        if t[k] >= t0:
            dt = t[k] - t[k - 1]
            return y[k - 1] + (y[k] - y[k - 1]) * ((t0 - t[k - 1]) / dt if dt else 0)
    return y[-1]


class Lower(dict):
    """ngspice lower-cases every vector name."""
    def __getitem__(self, k):
        return dict.__getitem__(self, k.lower())
