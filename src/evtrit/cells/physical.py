"""Cells without logic: well and substrate taps, fill, decap and the tie cells."""
from __future__ import annotations

from .. import devices as D
from .. import template as T
from ..cellgen import Built, Chain, Spec, build
from ..geom import Layout, snap
from ..rules import rule
from . import CellDef, register

TAP_SITES = 2


def _tap(name: str, band: str) -> Built:
    """A 2-site tap: n+ tap in the VDD well (tap_vdd), p+ tap in the p band (tap_vss) or n+ tap
    in the isolated VMID well (tap_vmid), tied to its supply."""
    cell = Layout(name)
    implants = {"vdd": dict(vdd_band_implant="nsdm"), "vss": dict(p_band_implant="psdm"),
                "vmid": dict(vmid_band_implant="nsdm")}[band]
    W = T.frame(cell, TAP_SITES, vmid=band == "vmid", **implants)
    h = snap(D.LICON + 2 * rule("licon.7"))
    x0, x1 = snap(rule("difftap.3") / 2 + 0.055), snap(W - rule("difftap.3") / 2 - 0.055)
    xc = W / 2
    lw = D.LICON / 2
    if band == "vdd":
        y0 = snap((T.P_Y0 + T.HEIGHT - T.EDGE_IMPLANT - rule("nsd.5a")) / 2 - h / 2)
        D.tap(cell, "n", x0, y0, x1, y0 + h)
        cell.rect("li1", xc - lw, y0, xc + lw, T.HEIGHT)
        net = "VDD"
    elif band == "vss":
        y0 = snap((T.N_Y0 + T.N_Y1) / 2 - h / 2)
        D.tap(cell, "p", x0, y0, x1, y0 + h)
        cell.rect("li1", xc - lw, 0.0, xc + lw, y0 + h)
        net = "VSS"
    else:
        y0 = snap((T.EDGE_IMPLANT + rule("nsd.5a") + T.VMIDP_Y1) / 2 - h / 2)
        D.tap(cell, "n", x0, y0, x1, y0 + h)
        ytop = T.VMID_Y + D.LICON / 2 + rule("li.5")
        cell.rect("li1", xc - lw, y0, xc + lw, snap(ytop))
        D.mcon(cell, xc, T.VMID_Y)
        D.via1(cell, xc, T.VMID_Y)
        net = "VMID"
    _well_labels(cell)
    return Built(cell, Spec(name, TAP_SITES, [], {}), {}, {}, [])


def _well_labels(cell: Layout) -> None:
    for net, layer, y in (("VDD", "nwell", (T.WELL_VDD_Y0 + T.HEIGHT) / 2),
                          ("VMID", "nwell", T.WELL_VMID_Y1 / 2),
                          ("VSS", "pwell", (T.WELL_VMID_Y1 + T.WELL_VDD_Y0) / 2)):
        cell.rect(layer, 0.0, snap(y - 0.085), 0.17, snap(y + 0.085), purpose="pin")
        cell.label(layer, net, 0.085, snap(y))


def _fill(name: str, sites: int) -> Built:
    cell = Layout(name)
    T.frame(cell, sites)
    _well_labels(cell)
    return Built(cell, Spec(name, sites, [], {}), {}, {}, [])


for _n, _b, _doc in (("tap_vdd", "vdd", "n+ tap tying the VDD n-well to VDD"),
                     ("tap_vss", "vss", "p+ tap tying the substrate (p band) to VSS"),
                     ("tap_vmid", "vmid", "n+ tap tying the isolated VMID n-well to the VMID track")):
    register(CellDef(_n, "taps", (lambda n=_n, b=_b: _tap(n, b)), _doc, "tap"))

for _s in (1, 2, 4):
    register(CellDef(f"fill_{_s}", "fill", (lambda s=_s: _fill(f"fill_{s}", s)),
                     f"fill, {_s} site(s): wells and rails only", "fill"))

DECAP = Spec("decap", 5, [
    # a diode-connected nFET holds XLD low, so MP1 drives XH to VDD and MN1 (gate XH) drives XL
    # to VSS: no bistable pair, so no wrong power-up state. MN1 (gate XH) and the pFET pair
    # MPC (gate XL, source and drain on VDD) are the capacitance between the supplies.
    Chain("n", 2, ["XLD", "XLD", "VSS", "XH", "XL", "XH", "VSS"], 0.8),
    Chain("vdd", 2, ["XH", "XLD", "VDD", "XL", "VDD", "XL", "VDD"], 1.2),
], {})

TIEHI = Spec("tiehi", 3, [
    Chain("n", 2, ["VSS", "XL", "XL"], 0.42),      # diode to VSS holds XL low
    Chain("vdd", 2, ["VDD", "XL", "Y"], 0.84),     # Y pulled to VDD through a channel
], {"Y": "output"})

TIELO = Spec("tielo", 3, [
    Chain("n", 2, ["VSS", "XH", "Y"], 0.64),
    Chain("vdd", 2, ["VDD", "XH", "XH"], 0.42),    # diode to VDD holds XH high
], {"Y": "output"})

TIEMID = Spec("tiemid", 7, [
    # XLD (diode) -> MP1 -> XH at VDD -> MN1 -> XL at VSS; XH and XL drive a transmission gate
    # from VMID to Y at full gate swing
    Chain("n", 2, ["XLD", "XLD", "VSS", "XH", "XL"], 0.42),
    Chain("n", 9, ["Y", "XH", "VMID"], 0.8),
    Chain("vdd", 2, ["XH", "XLD", "VDD"], 0.42),
    Chain("vdd", 9, ["VMID", "XL", "Y"], 1.5),
], {"Y": "output"})

register(CellDef("decap", "fill", lambda: build(DECAP),
                 "decoupling capacitor between VDD and VSS (cross-coupled gates)", "decap"))
register(CellDef("tiehi", "ties", lambda: build(TIEHI), "tie-high: Y = VDD through a pFET", "tie",
                 pins={"Y": "output"}, truth={(): ("1",)}))
register(CellDef("tielo", "ties", lambda: build(TIELO), "tie-low: Y = VSS through an nFET", "tie",
                 pins={"Y": "output"}, truth={(): ("0",)}))
register(CellDef("tiemid", "ties", lambda: build(TIEMID),
                 "tie-mid: Y = VMID through a transmission gate (ternary 0)", "tie",
                 pins={"Y": "output"}, ternary_pins=("Y",), truth={(): ("0",)}))
