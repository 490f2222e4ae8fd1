"""Binary row cells: drive (inverters, buffers), addressing (NAND2, NOR2, transmission gate) and
isolation (clamp-low)."""
from __future__ import annotations

from ..cellgen import Chain, Spec, build
from . import CellDef, register

INV_X1 = Spec("inv_x1", 3, [
    Chain("n", 2, ["VSS", "A", "Y"], 0.65),
    Chain("vdd", 2, ["VDD", "A", "Y"], 1.0),
], {"A": "input", "Y": "output"})

register(CellDef("inv_x1", "drive", lambda: build(INV_X1), "inverter, x1 drive", "logic",
                 pins={"A": "input", "Y": "output"},
                 truth={("0",): ("1",), ("1",): ("0",)}))


def _inv(name: str, sites: int, nf: int, wn: float, wp: float) -> Spec:
    """nf fingers sharing VSS/VDD on the outer S/D columns when nf is even."""
    n, p = ["VSS"], ["VDD"]
    for k in range(nf):
        n += ["A", "Y" if k % 2 == 0 else "VSS"]
        p += ["A", "Y" if k % 2 == 0 else "VDD"]
    return Spec(name, sites, [Chain("n", 2, n, wn), Chain("vdd", 2, p, wp)], {"A": "input", "Y": "output"})


INV_X4 = _inv("inv_x4", 6, 3, 0.87, 1.33)
INV_X8 = _inv("inv_x8", 8, 6, 0.87, 1.33)
INV_X16 = _inv("inv_x16", 12, 10, 1.04, 1.6)

# buffers: the first stage (driving X) and the output stage share one diffusion chain per band
BUF_X4 = Spec("buf_x4", 8, [
    Chain("n", 2, ["VSS", "A", "X"], 0.65),                      # first stage, x1
    Chain("n", 7, ["VSS", "X", "Y", "X", "VSS", "X", "Y"], 0.87),  # output stage, x4
    Chain("vdd", 2, ["VDD", "A", "X"], 1.0),
    Chain("vdd", 7, ["VDD", "X", "Y", "X", "VDD", "X", "Y"], 1.33),
], {"A": "input", "Y": "output"})
BUF_X8 = Spec("buf_x8", 10, [
    Chain("n", 2, ["VSS", "A", "X", "A", "VSS", "X", "Y", "X", "VSS", "X", "Y", "X", "VSS", "X", "Y", "X", "VSS"], 0.87),
    Chain("vdd", 2, ["VDD", "A", "X", "A", "VDD", "X", "Y", "X", "VDD", "X", "Y", "X", "VDD", "X", "Y", "X", "VDD"], 1.33),
], {"A": "input", "Y": "output"})

# addressing
NAND2 = Spec("nand2_x1", 4, [
    Chain("n", 2, ["VSS", "A", "N1", "B", "Y"], 0.65),         # series stack, N1 uncontacted
    Chain("vdd", 2, ["VDD", "A", "Y", "B", "VDD"], 1.0),
], {"A": "input", "B": "input", "Y": "output"})
NOR2 = Spec("nor2_x1", 4, [
    Chain("n", 2, ["VSS", "A", "Y", "B", "VSS"], 0.65),
    Chain("vdd", 2, ["VDD", "A", "P1", "B", "Y"], 1.0),         # series stack, P1 uncontacted
], {"A": "input", "B": "input", "Y": "output"})
# a switch used from A to Y (A input, Y three-state output in the views)
TGATE = Spec("tgate", 3, [
    Chain("n", 2, ["A", "EN", "Y"], 0.65),
    Chain("vdd", 2, ["A", "ENB", "Y"], 1.0),
], {"A": "input", "EN": "input", "ENB": "input", "Y": "output"})
# isolation clamp-low: Y = A while EN = 0, Y = 0 while EN = 1 (AN = not A; Y = NOR(AN, EN))
ISO_CLAMPLO = Spec("iso_clamplo", 5, [
    Chain("n", 2, ["AN", "A", "VSS", "AN", "Y", "EN", "VSS"], 0.65),
    Chain("vdd", 2, ["AN", "A", "VDD", "AN", "P1", "EN", "Y"], 1.3),
], {"A": "input", "EN": "input", "Y": "output"},
    li1_outputs=False)   # Y crosses the channel on met1 (on the track grid): AN needs the li1 room

_T1 = {("0",): ("1",), ("1",): ("0",)}
for _spec, _fam, _doc in (
        (INV_X4, "drive", "inverter, x4 drive (3 fingers)"),
        (INV_X8, "drive", "inverter, x8 drive (6 fingers)"),
        (INV_X16, "drive", "inverter, x16 drive (10 fingers)"),
        (BUF_X4, "drive", "buffer, x4 output stage"),
        (BUF_X8, "drive", "buffer, x8 output stage"),
        (NAND2, "addressing", "2-input NAND, x1"),
        (NOR2, "addressing", "2-input NOR, x1"),
        (TGATE, "addressing", "transmission gate: A and Y joined while EN = 1 (ENB = 0)"),
        (ISO_CLAMPLO, "isolation", "isolation clamp-low: Y = A while EN = 0, Y = 0 while EN = 1")):
    register(CellDef(_spec.name, _fam, (lambda s=_spec: build(s)), _doc, "logic", pins=dict(_spec.pins),
                     legal=(lambda v: v["EN"] != v["ENB"]) if _spec is TGATE else None))
