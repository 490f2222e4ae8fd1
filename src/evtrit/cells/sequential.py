"""Sequential cells: a positive-edge D flip-flop for the ring-oscillator frequency dividers.

dff_x1 is a static master-slave flip-flop built from transmission gates (18 transistors)::

    CLK --INV--> CB
    D  --TG1 (on while CLK = 0)--> M --INV1--> MB --INV2--> MF --TG2 (on while CLK = 1)--> M
    MB --TG3 (on while CLK = 1)--> S --INV3--> Q  --INV4--> SF --TG4 (on while CLK = 0)--> S

While CLK is low the master follows D and the slave holds; on the rising edge the master holds
and the slave passes MB, so Q = D sampled at the rising edge of CLK. Pins: D, CLK (inputs), Q
(output); no reset (a divider free-runs, and its start state does not matter for frequency).
Every keeper is a full transmission-gate loop, so the state is static at any clock period.
"""
from __future__ import annotations

from ..cellgen import Chain, Spec, build
from . import CellDef, register

WN, WP = 0.65, 1.0

DFF_X1 = Spec("dff_x1", 20, [
    # clock inverter
    Chain("n", 2, ["VSS", "CLK", "CB"], WN),
    Chain("vdd", 2, ["VDD", "CLK", "CB"], WP),
    # TG1, TG2 and INV2: master input and keeper
    Chain("n", 8, ["D", "CB", "M", "CLK", "MF", "MB", "VSS"], WN),
    Chain("vdd", 8, ["D", "CLK", "M", "CB", "MF", "MB", "VDD"], WP),
    # INV1 and TG3: master output into the slave
    Chain("n", 20, ["VSS", "M", "MB", "CLK", "S"], WN),
    Chain("vdd", 20, ["VDD", "M", "MB", "CB", "S"], WP),
    # TG4, INV4, INV3: slave keeper and output. Each diffusion is separate, so that the gate
    # contacts of neighbouring clock-phase gates are not crowded into one contact channel
    Chain("n", 30, ["S", "CB", "SF", "Q", "VSS", "S", "Q"], WN),
    Chain("vdd", 30, ["S", "CLK", "SF", "Q", "VDD", "S", "Q"], WP),
], {"D": "input", "CLK": "input", "Q": "output"}, attempts=40,
    # the first ordering that routes with all met1 on the track grid (found by the rip-up loop)
    route_order=["VSS", "VDD", "SF", "Q", "S", "MB", "CB", "MF", "D", "M", "CLK"])

register(CellDef("dff_x1", "sequential", lambda: build(DFF_X1),
                 "positive-edge D flip-flop (static, transmission-gate master-slave), x1", "sequential",
                 pins={"D": "input", "CLK": "input", "Q": "output"}))
