"""Synthetic inputs of the characterizer's tests (tests/test_worst_charlib*.py), no simulator:
piecewise-linear signals sampled into wrdata-like columns for its measurement code, and the
tests' own reading of max_capacitance from a worst-transition curve."""
from __future__ import annotations

from evtrit.charlib.grid import MAX_TRANSITION_NS
from evtrit.charlib.waves import Lower


class PWL:
    """A piecewise-linear signal as breakpoints; ``tri`` adds a triangle of a given area."""

    def __init__(self, v0: float = 0.0):
        self.pts = [(0.0, v0)]

    def at(self, t: float, v: float):
        assert t > self.pts[-1][0], (t, self.pts[-1])
        self.pts.append((t, v))

    def ramp(self, t_a: float, t_b: float, v_b: float):
        """Hold the last level until t_a, then linear to v_b at t_b."""
        self.at(t_a, self.pts[-1][1])
        self.at(t_b, v_b)

    def tri(self, t_a: float, width: float, area: float):
        """A triangle (from the level 0) of ``area`` (unit x s) over [t_a, t_a + width]."""
        assert self.pts[-1][1] == 0.0
        self.at(t_a, 0.0)
        self.at(t_a + width / 2, 2 * area / width)
        self.at(t_a + width, 0.0)

    def __call__(self, t: float) -> float:
        p = self.pts
        if t >= p[-1][0]:
            return p[-1][1]
        for (ta, va), (tb, vb) in zip(p, p[1:]):
            if ta <= t <= tb:
                return va + (vb - va) * (t - ta) / (tb - ta)
        return p[0][1]


def sample(signals: dict[str, PWL], t_end: float) -> Lower:
    """The signals on one time grid holding every breakpoint (so that the characterizer's
    crossings and trapezoid integrals of them are exact), as wrdata columns."""
    grid = sorted({0.0, t_end} | {t for s in signals.values() for t, _ in s.pts if t <= t_end})
    out = {"time": grid}
    for name, s in signals.items():
        out[name.lower()] = [s(t) for t in grid]
    return Lower(out)


def max_cap_here(loads, worst):
    """max_capacitance from a worst-transition row (the stated rule, written out again)."""
    if worst[0] >= MAX_TRANSITION_NS:
        return loads[0]
    for j in range(1, len(loads)):
        if worst[j] >= MAX_TRANSITION_NS:
            f = (MAX_TRANSITION_NS - worst[j - 1]) / (worst[j] - worst[j - 1])
            return loads[j - 1] + f * (loads[j] - loads[j - 1])
    return loads[-1]
