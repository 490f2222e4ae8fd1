"""The operating point of each input state: the static power of each source (VDD, VMID, every
input driver), from which leakage (their sum, the power dissipated in the cell) and the static
part of the internal energy (power.py) are taken. ``op`` with gmin 1e-15 (spice.header)."""
from __future__ import annotations

from ..bench.levels import level_volts
from .waves import Lower


def op_control(k: int, vdd_src: str, vmid_src: str, in_src: dict[str, str]) -> list[str]:
    """The .control lines of one state's ``op``: the currents of the copy's supply sources and
    of its input sources (``in_src`` pin -> source name), printed as leak<k>_*."""
    lets = [f"leak{k}_vdd = i({vdd_src})", f"leak{k}_vmid = i({vmid_src})"] + [
        f"leak{k}_in_{q} = i({s})" for q, s in in_src.items()]
    return ["op"] + [f"let {x}" for x in lets] + ["print " + " ".join(x.split(" =")[0] for x in lets),
                                                  "destroy all"]


def static_power(c, inputs: list[str], vectors: list, corner, op_vals: dict) -> list[dict[str, float]]:
    """Static power (W) delivered by each source at the operating point of each input vector:
    {"VDD": .., "VMID": .., <input pin>: ..}, each -V * I."""
    vals = Lower(op_vals)
    out = []
    for k, vec in enumerate(vectors):
        d = {"VDD": -corner.vdd * vals[f"leak{k}_vdd"], "VMID": -corner.vmid * vals[f"leak{k}_vmid"]}
        for q, v in zip(inputs, vec):
            d[q] = -level_volts(c, q, corner)[v] * vals[f"leak{k}_in_{q}"]
        out.append(d)
    return out


def leakage_nw(sources_w: dict[str, float]) -> float:
    """Leakage (nW) of a state: the power dissipated in the cell, the sum over every source; a
    value below 0 is the op's numerical floor (a few 1e-6 nW) and is written as 0."""
    return max(sum(sources_w.values()) * 1e9, 0.0)
