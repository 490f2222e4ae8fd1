"""Decoding voltages to logic values: the one place where the windows are stated.

Binary:   0 if v <= 0.2*VDD, 1 if v >= 0.8*VDD, otherwise X.
Ternary:  T if v <= 0.2*VDD, 0 if |v - VDD/2| <= 0.1*VDD, +1 if v >= 0.8*VDD, otherwise X
          (X is the invalid level; the 2-bit ABI writes it 2'b10).
Rails "full swing" (level shifters): within FULL_SWING_MV of the rail.
State 0 of a ternary output is also held to STATE0_MV of VMID (pass mark, stricter than the window).

The pass marks (spec, Pass marks) are the gates below, pure functions of measured values, so that
each is tested at its edge: noise margin >= NM_MARK of VDD for every state, state 0 within
STATE0_MV of VMID, a shifter's output within FULL_SWING_MV of each rail.
"""
from __future__ import annotations

BIN_LO = 0.2
BIN_HI = 0.8
TERN_LO = 0.2
TERN_MID = 0.1
TERN_HI = 0.8
FULL_SWING_MV = 10.0
STATE0_MV = 9.51
NM_MARK = 0.10

# ternary values as text and as the 2-bit ABI of the Verilog models
ABI = {"T": "11", "0": "00", "1": "01", "X": "10"}
FROM_ABI = {"11": "T", "00": "0", "01": "1", "10": "X"}


def binary(v: float, vdd: float) -> str:
    if v <= BIN_LO * vdd:
        return "0"
    if v >= BIN_HI * vdd:
        return "1"
    return "X"


def ternary(v: float, vdd: float) -> str:
    if v <= TERN_LO * vdd:
        return "T"
    if abs(v - vdd / 2) <= TERN_MID * vdd:
        return "0"
    if v >= TERN_HI * vdd:
        return "1"
    return "X"


def nm_failing(nm_frac: dict[str, float]) -> list[str]:
    """The states whose noise margin (a fraction of VDD) is below NM_MARK; no margin at all (no
    transfer curve) fails as "none"."""
    if not nm_frac:
        return ["none"]
    return [k for k, v in nm_frac.items() if v < NM_MARK - 1e-9]


def state0_ok(volts_: list[float], vmid: float) -> bool:
    """Every output level meant as state 0 within STATE0_MV of VMID (above or below)."""
    return all(abs(v - vmid) * 1000 <= STATE0_MV for v in volts_)


def full_swing_ok(lo: float, hi: float, vdd: float) -> bool:
    """A shifter's lowest output within FULL_SWING_MV of VSS and its highest within it of VDD."""
    return lo * 1000 <= FULL_SWING_MV and (vdd - hi) * 1000 <= FULL_SWING_MV


def volts(level: str, vdd: float) -> float:
    """Drive voltage of a level: T/0 binary -> VSS, 0 ternary -> VMID, 1 -> VDD."""
    return {"T": 0.0, "0b": 0.0, "0": vdd / 2, "1": vdd}[level]


def describe() -> str:
    return ("binary: 0 <= 0.2 VDD, 1 >= 0.8 VDD; ternary: T <= 0.2 VDD, 0 within 0.1 VDD of VMID, "
            "+1 >= 0.8 VDD; anything else is invalid (X)")


def rails(c, pin: str) -> tuple[str, str]:
    """Supplies a pin swings between, its lowest and highest level's (CellDef.levels: a level
    shifter's sub-rail input on VSS..VMID or VMID..VDD, else VSS..VDD)."""
    lv = c.levels(pin)
    return lv[0], lv[-1]


def level_volts(c, pin: str, corner) -> dict[str, float]:
    """Voltage of each logic value of a pin at a corner (ternary: T, 0, 1; binary: 0, 1)."""
    sv = {"VSS": 0.0, "VMID": corner.vmid, "VDD": corner.vdd}
    lo, hi = (sv[r] for r in rails(c, pin))
    if pin in c.ternary_pins:
        return {"T": lo, "0": (lo + hi) / 2, "1": hi}
    return {"0": lo, "1": hi}
