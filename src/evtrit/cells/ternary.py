"""Ternary row cells (T, 0, +1 at VSS, VMID, VDD): standard ternary inverters, NTI / PTI,
level shifters and the clamp-to-0 isolation. Circuits and sizing: docs/ternary-design.md;
schematics: cdl/<cell>.cdl."""
from __future__ import annotations

from ..cellgen import Chain, Spec, build
from . import CellDef, register

T1 = ("A", "Y")

NTI = Spec("nti", 5, [
    Chain("n", 2, ["VSS", "A", "Y", "A", "VSS", "A", "Y"], 0.9),      # MN x3
    Chain("vdd", 2, ["VDD", "A", "Y"], 0.42, l=1.0),                   # MP, long L
], {"A": "input", "Y": "output"},
    # the nFET gates contact below, away from the 1 um pFET gate above them
    contact={(3, "n"): "lo", (5, "n"): "lo", (7, "n"): "lo"})

PTI = Spec("pti", 11, [
    Chain("n", 2, ["VSS", "A", "Y"], 0.42, l=2.0),                     # MN, long L
    # MP: 2 x 1.7 um drawn as four 0.85 um fingers (LVT devices stay LVT_EDGE from the row edge)
    Chain("vdd", 3, ["VDD", "A", "Y", "A", "VDD", "A", "Y", "A", "VDD"], 0.85, kind="pfet_lvt", l=0.35),
], {"A": "input", "Y": "output"})

LS_DCVS = Spec("ls_dcvs", 14, [
    # MN1 (A, drain X) and MN2 (B, drain Y), six fingers each, interleaved on shared VSS
    Chain("n", 2, ["X", "A", "VSS", "B", "Y", "B", "VSS", "A"] * 3 + ["X"], 0.9),
    # MP1 (gate Y, drain X) and MP2 (gate X, drain Y), cross-coupled, long L
    Chain("vdd", 8, ["X", "Y", "VDD", "X", "Y"], 0.42, l=1.0),
], {"A": "input", "B": "input", "Y": "output"})

# VSS-VMID input to full swing (non-inverting): MN pulls LB down from A; MP1-MP2 (A and Y
# gated) pull LB up; MKP (VMID well) and MKN nudge LB from VMID; MIN/MIP invert LB to Y
LS_LO2FULL = Spec("ls_lo2full", 13, [
    Chain("n", 2, ["VSS", "A", "LB", "A", "VSS", "LB", "Y", "LB", "VSS"], 0.9),   # MN x2, MIN x2
    Chain("n", 13, ["LB", "Y", "K1"], 0.42),                                     # MKN
    Chain("vmid", 11, ["VMID", "A", "K1"], 0.42, kind="pfet_lvt", l=0.35),       # MKP
    Chain("vdd", 2, ["VDD", "A", "X1"], 0.42, l=1.0),                            # MP1
    Chain("vdd", 11, ["X1", "Y", "LB", "Y", "X1"], 0.84, kind="pfet_lvt", l=0.35),  # MP2 x2
    Chain("vdd", 22, ["VDD", "LB", "Y"], 0.42),                                  # MIP
], {"A": "input", "Y": "output"}, allow_met2=True, attempts=30,
    route_order=["VSS", "VDD", "VMID", "Y", "LB", "X1", "K1", "A"])

# VMID-VDD input to full swing (non-inverting): MP pulls H up from A; MN1-MN2 (A and Y gated)
# pull H down; MKN (from VMID, five fingers) and MKP nudge H; MIN/MIP invert H to Y
LS_HI2FULL = Spec("ls_hi2full", 21, [
    Chain("n", 2, ["K2", "A", "VMID", "A", "K2", "A", "VMID", "A", "K2", "A", "VMID"], 0.9),  # MKN x5
    Chain("n", 15, ["VSS", "Y", "X2"], 0.42),                                    # MN2
    Chain("n", 20, ["X2", "A", "H"], 0.42, l=1.0),                               # MN1
    Chain("n", 29, ["VSS", "H", "Y"], 0.42, l=2.0),                              # MIN
    Chain("vdd", 3, ["VDD", "A", "H", "A", "VDD"], 0.85, kind="pfet_lvt", l=0.35),  # MP (1.7 as 2 x 0.85)
    Chain("vdd", 14, ["K2", "Y", "H"], 1.0, kind="pfet_lvt", l=0.35),            # MKP
    Chain("vdd", 21, ["VDD", "H", "Y"], 1.0, kind="pfet_lvt", l=0.35),           # MIP
], {"A": "input", "Y": "output"})

TCLAMP0 = Spec("tclamp0", 12, [
    Chain("n", 2, ["VSS", "EN", "ENB"], 0.42),                          # MIN: ENB = not EN
    Chain("n", 7, ["VMID", "EN", "Y", "ENB", "A", "ENB", "Y"], 0.9),    # MCN, MPN x2
    Chain("vdd", 2, ["VDD", "EN", "ENB"], 0.84),                        # MIP
    Chain("vdd", 9, ["VMID", "ENB", "Y", "EN", "A", "EN", "Y"], 1.0, kind="pfet_lvt", l=0.35),  # MCP, MPP x2
], {"A": "input", "EN": "input", "Y": "output"})


# 20T baseline STI: an NTI part (MN1/MP1 -> N), a PTI part (MN2/MP2 -> P), inverters NB/PB,
# E = NOR(N, PB) and EB = NAND(NB, P) driving the VMID transmission gate, and the rail drivers
# MPU (NB) / MND (PB)
STI = Spec("sti", 29, [
    Chain("n", 2, ["VSS", "A", "N", "A", "VSS", "A", "N"], 0.9),                # MN1 x3
    Chain("vdd", 2, ["VDD", "A", "N"], 0.42, l=1.0),                             # MP1
    Chain("n", 12, ["VSS", "A", "P"], 0.42, l=2.0),                              # MN2
    # MP2: 2 x 1.7 um as four 0.85 um fingers (LVT devices stay LVT_EDGE from the row edge)
    Chain("vdd", 11, ["VDD", "A", "P", "A", "VDD", "A", "P", "A", "VDD"], 0.85, kind="pfet_lvt", l=0.35),
    Chain("vdd", 30, ["NB", "N", "VDD", "N", "X5", "PB", "E"], 0.42),           # MP3, MP5A, MP5B
    Chain("n", 30, ["PB", "P", "VSS", "N", "E", "PB", "VSS"], 0.42),            # MN4, MN5A, MN5B
    Chain("vdd", 39, ["PB", "P", "VDD", "NB", "EB", "P", "VDD"], 0.84),         # MP4, MP6A, MP6B
    Chain("n", 39, ["Y", "PB", "VSS", "NB", "X6", "P", "EB"], 0.84),            # MND, MN6A, MN6B
    # MPT and MPU (1.7 um each) as two 0.85 um fingers each: MPT, MPU, MPU, MPT
    Chain("vdd", 48, ["VMID", "EB", "Y", "NB", "VDD", "NB", "Y", "EB", "VMID"], 0.85),
    Chain("n", 48, ["NB", "N", "VSS"], 0.84),                                    # MN3
    Chain("n", 53, ["Y", "E", "VMID"], 0.9),                                     # MNT
], {"A": "input", "Y": "output"},
    contact={(3, "n"): "lo", (5, "n"): "lo", (7, "n"): "lo"}, allow_met2=True, attempts=30,
    met1_grids=("jumpers", "free"),   # dense: vertical met1 jumpers on S/D columns (cellgen.MET1_GRIDS)
    route_order=["VSS", "VDD", "VMID", "NB", "P", "PB", "Y", "EB", "E", "N", "A"])


# Sub-rail zero-crowbar STI (30T, docs/ternary-design.md): a low detector on [VSS, VMID] (MDLN,
# MDLP in the VMID well, LVT) and a high detector on [VMID, VDD] (MDHN from VMID, MDHP + the LVT
# helper MDHH) with feed-forward shifters (LD -> LB -> L, HD -> H -> HB) and their VMID nudges
# (MLKP/MLKN through K1, MHKN/MHKP through K2); E = NOR(LD-side L, H) through the rise filter
# drives the VMID transmission gate MTN/MTP; LB and H drive the rail drivers MPU/MND.
# Regions from left to right: the A-gated detectors, the LD/LB/L shifter, the H shifter, E/EB
# and the output.
STI_SUBRAIL = Spec("sti_subrail", 48, [
    Chain("n", 2, ['LD', 'A', 'VSS', 'A', 'LD', 'A', 'VSS'], 0.9),                              # XMDLN x3
    Chain("n", 11, ['HD', 'A', 'VMID', 'A', 'HD', 'A', 'VMID', 'A', 'HD'], 0.9),                # XMDHN x4
    Chain("vmid", 10, ['VMID', 'A', 'LD', 'A', 'VMID'], 0.42, kind="pfet_lvt", l=1.0),          # XMDLP x2 (VMID well)
    Chain("vdd", 2, ['HD', 'A', 'VDD', 'A', 'HD', 'A', 'VDD'], 0.42),                           # XMDHP x3
    Chain("vdd", 12, ['VDD', 'A', 'HD', 'A', 'VDD'], 0.42, kind="pfet_lvt", l=1.0),             # XMDHH x2
    Chain("n", 22, ['E', 'LD', 'VSS', 'LD', 'LB', 'LD', 'VSS', 'LD', 'E'], 0.9),                # XMRN1, XMLN x2, XMRN1
    Chain("vmid", 25, ['K1', 'LD', 'VMID'], 0.42, kind="pfet_lvt", l=0.35),                     # XMLKP (VMID well)
    Chain("n", 33, ['LB', 'Y', 'K1'], 0.42),                                                    # XMLKN
    Chain("n", 38, ['VSS', 'LB', 'L', 'LB', 'VSS'], 0.9),                                       # XMLIN x2
    Chain("n", 45, ['VSS', 'LD', 'H'], 0.42),                                                   # XMHC
    Chain("vdd", 27, ['X1', 'LD', 'VDD', 'LB', 'L'], 0.42),                                     # XMLP1, XMLIP
    Chain("vdd", 34, ['VDD', 'LB', 'Y', 'LB', 'VDD'], 0.85),                                    # XMPU (1.7 as 2 x 0.85)
    Chain("vdd", 41, ['X1', 'L', 'LB', 'L', 'X1'], 0.84, kind="pfet_lvt", l=0.35),              # XMLP2 x2
    Chain("n", 50, ['K2', 'HD', 'VMID', 'HD', 'K2', 'HD', 'VMID', 'E', 'Y'], 0.9),              # XMHKN x3, XMTN
    Chain("n", 61, ['H', 'HD', 'X2'], 0.42, l=0.5),                                             # XMHN1
    Chain("n", 68, ['VSS', 'HB', 'X2'], 0.42),                                                  # XMHN2
    Chain("n", 73, ['VSS', 'H', 'HB'], 0.42, l=1.0),                                            # XMHIN
    Chain("n", 82, ['E', 'H', 'VSS', 'E', 'EB'], 0.42),                                         # XMRN2, XMEN
    Chain("n", 89, ['Y', 'H', 'VSS'], 0.84),                                                    # XMND
    Chain("vdd", 52, ['HB', 'H', 'VDD', 'HD', 'H'], 0.84, kind="pfet_lvt", l=0.35),             # XMHIP, XMHP
    Chain("vdd", 63, ['H', 'Y', 'K2'], 1.0, kind="pfet_lvt", l=0.35),                           # XMHKP
    Chain("vdd", 70, ['VMID', 'EB', 'Y', 'EB', 'VMID'], 0.85, kind="pfet_lvt", l=0.35),         # XMTP (1.7 as 2 x 0.85)
    Chain("vdd", 81, ['VDD', 'L', 'X3', 'H', 'E'], 0.42, l=0.35),                               # XMRP1, XMRP2
    Chain("vdd", 92, ['VDD', 'E', 'EB'], 0.84),                                                 # XMEP
], {"A": "input", "Y": "output"}, allow_met2=True, attempts=40, met2_cost=1.2, li1_outputs=False, track_pads=False,
    met1_grids=("free",),   # the densest cell: in-cell met1 on the half-track grid (cellgen.MET1_GRIDS)
    route_order=["VSS", "VDD", "VMID", "L", "HD", "HB", "K2", "K1", "X2", "E", "LD", "EB", "Y", "H", "LB", "X1", "A"])


def _t(spec, fam, doc, bench, **kw):
    register(CellDef(spec.name, fam, (lambda s=spec: build(s)), doc, bench, pins=dict(spec.pins), **kw))


_t(STI, "ternary", "standard ternary inverter, 20T baseline (T -> +1, 0 -> 0, +1 -> T)", "ternary",
   ternary_pins=("A", "Y"))
_t(STI_SUBRAIL, "ternary", "standard ternary inverter, sub-rail zero-crowbar (30T)", "ternary",
   ternary_pins=("A", "Y"))
_t(NTI, "ternary", "negative ternary inverter: T -> +1, 0 and +1 -> T", "ternary", ternary_pins=("A", "Y"))
_t(PTI, "ternary", "positive ternary inverter: T and 0 -> +1, +1 -> T", "ternary", ternary_pins=("A", "Y"))
_t(LS_DCVS, "shifters", "4T DCVS level shifter: complementary VSS-VMID inputs A, B to full swing Y = A",
   "shifter", pin_rails={"A": ("VSS", "VMID"), "B": ("VSS", "VMID")}, legal=lambda v: v["A"] != v["B"],
   complement={"B": "A"})
_t(LS_LO2FULL, "shifters", "level shifter: VSS-VMID input A to full-swing Y = A", "shifter",
   pin_rails={"A": ("VSS", "VMID")})
_t(LS_HI2FULL, "shifters", "level shifter: VMID-VDD input A to full-swing Y = A", "shifter",
   pin_rails={"A": ("VMID", "VDD")})
_t(TCLAMP0, "isolation", "ternary clamp-to-0: Y = A while EN = 0, Y held at 0 (VMID) while EN = 1",
   "clamp", ternary_pins=("A", "Y"), pass_levels={"EN": "0"})
