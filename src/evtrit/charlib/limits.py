"""max_capacitance of an output: the load at which the worst output transition at the largest
input slew reaches default_max_transition, linear between table loads, clamped to the table."""
from __future__ import annotations

from .grid import MAX_TRANSITION_NS


def worst_transition(timing, n_loads: int) -> list[float]:
    """The worst (largest) output transition at each load of the largest input slew (the tables'
    last row): over every arc of the output and both directions (rise_transition,
    fall_transition); entries that are None are not candidates."""
    return [max(tab[-1][j] for t in timing for k in ("rise_transition", "fall_transition")
                if (tab := t.get(k)) and tab[-1][j] is not None) for j in range(n_loads)]


def max_capacitance(loads, timing) -> float | None:
    """``loads`` the cell's load grid (pF); ``timing`` its arcs with rise/fall_transition tables."""
    if not timing:
        return None
    worst = worst_transition(timing, len(loads))
    if worst[0] >= MAX_TRANSITION_NS:
        return loads[0]     # past the limit at every load: clamped to the table, never below it
    for j in range(1, len(loads)):
        if worst[j] >= MAX_TRANSITION_NS:
            f = (MAX_TRANSITION_NS - worst[j - 1]) / (worst[j] - worst[j - 1])
            return loads[j - 1] + f * (loads[j] - loads[j - 1])
    return loads[-1]
