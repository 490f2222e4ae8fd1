"""Delay and transition of one output edge: delay from the input's 50% point to the output's
50% point, transition from 20% to 80% of the output's swing (of that transition's own levels)."""
from __future__ import annotations

from .waves import crossing


def edge(t, vout, t_edge, slew_ns, v_out: tuple) -> dict | None:
    """Delay and transition (seconds) of the output edge v_out = (from, to) whose input ramp
    begins at ``t_edge`` with a 20-80% slew of ``slew_ns`` (a ramp of slew / 0.6); None if the
    output never got there."""
    oa, ob = v_out
    t_in50 = t_edge + slew_ns / 0.6 / 2 * 1e-9
    up = ob > oa
    lvl = lambda f: oa + f * (ob - oa)  # noqa: E731
    t50 = crossing(t, vout, lvl(0.5), t_edge, up)
    t20 = crossing(t, vout, lvl(0.2), t_edge, up)
    t80 = crossing(t, vout, lvl(0.8), t20 if t20 is not None else t_edge, up)
    if None in (t50, t20, t80):
        return None
    return {"delay": t50 - t_in50, "transition": t80 - t20}
