"""Pin capacitance: the charge the input's source delivers over an edge / the input's swing, at
the smallest load; rise and fall averaged over the slews and groups, capacitance their mean."""
from __future__ import annotations


def edge_capacitance(charge_c: float, swing_v: float) -> float:
    """Capacitance (pF) of one input edge."""
    return charge_c / swing_v * 1e12


def mean(x) -> float:
    return sum(x) / len(x) if x else 0.0


def pin_capacitance(samples: dict) -> dict:
    """{"rise": [pF, ...], "fall": [...]} -> the Liberty attributes of an input pin."""
    rise, fall = mean(samples.get("rise", [])), mean(samples.get("fall", []))
    return {"rise_capacitance": rise, "fall_capacitance": fall,
            "capacitance": (rise + fall) / 2 if samples else None}
