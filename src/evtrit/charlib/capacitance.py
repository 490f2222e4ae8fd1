"""Pin capacitance: the charge the input's source delivers over an edge / the input's swing, at
the smallest load; rise and fall averaged over the slews and groups, capacitance their mean."""
from __future__ import annotations

from . import CharError


def edge_capacitance(charge_c: float, swing_v: float) -> float:
    """Capacitance (pF) of one input edge."""
    return charge_c / swing_v * 1e12


def mean(x) -> float:
    return sum(x) / len(x) if x else 0.0


def pin_capacitance(samples: dict) -> dict:
    """{"rise": [pF, ...], "fall": [...]} -> the Liberty attributes of an input pin: rise and fall
    the mean of their samples (every slew and group), capacitance the mean of the two; None
    without samples (the pin gets no capacitance). Samples of one direction only are a gap in
    the characterization: the missing direction is not 0 pF, and capacitance not half the other."""
    r, f = samples.get("rise", []), samples.get("fall", [])
    if bool(r) != bool(f):
        raise CharError(f"input capacitance measured on {'rise' if r else 'fall'} edges only")
    rise, fall = mean(r), mean(f)
    return {"rise_capacitance": rise, "fall_capacitance": fall,
            "capacitance": (rise + fall) / 2 if r else None}
