"""Internal energy of one output edge (rise_power / fall_power), as the package docstring
states it: the energy of the copy's sources (VDD, VMID, the inputs held constant) over the edge's
window, minus their static power in the state before and after the input's 50% point, minus
the load's energy from the source of the final level, which a pass-gate edge does not take."""
from __future__ import annotations

from . import CharError

SETTLE = 0.01            # an output has settled within 1% of its swing of the final level
PASS_SPLIT = (0.2, 0.8)  # share of the extra load charge from the switching input: supply / pass edge


def settled(v_end: float, v_start: float, v_final: float) -> bool:
    """Whether an output that goes v_start -> v_final is within SETTLE of its swing at the end."""
    return abs(v_end - v_final) <= SETTLE * abs(v_final - v_start)


def internal_energy(e_sources: float, p_before: float, p_after: float, t0: float, t_in50: float,
                    t1: float, e_load: float) -> float:
    """Energy (J) over the window [t0, t1] less the static power before and after the input's
    50% point ``t_in50`` and less the load's energy."""
    return e_sources - p_before * (t_in50 - t0) - p_after * (t1 - t_in50) - e_load


def load_energy(c_load: float, v_start: float, v_end: float, v_final: float, passing: bool) -> float:
    """The energy the load took from the source of its final level over the window: its charge
    so far, C * (V_end - V_start), at V_final; none on a pass-gate edge (the switching input's
    driver charged it; power tools count it as the output net's switching power)."""
    return 0.0 if passing else c_load * (v_end - v_start) * v_final


def is_pass_edge(share: float, what: str) -> bool:
    """Whether the switching input charged the load: ``share`` is the part of the extra load
    charge (smallest to largest load) that the switching input's source delivered."""
    if PASS_SPLIT[0] < share < PASS_SPLIT[1]:
        raise CharError(f"{what}: the switching input delivers {share:.0%} of the load's charge, "
                        "neither the cell's sources' nor a pass gate's")
    return share >= PASS_SPLIT[1]
