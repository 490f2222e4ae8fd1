"""The evtrit row template: 16 tracks of 0.34 um (5.44 um), our own 0.46 um SITE, three bands.

From the bottom edge (VSS rail) to the top edge (VDD rail)::

    5.44 +------------------------------------------+  VDD met1 rail (0.48, shared by abutment)
         |  VDD n-well band: pfet_01v8_hvt / _lvt     |  n-well reaches the top edge: the flipped
    3.33 +  - - - - - - - - - - - - - - - - - - - - - +  row above merges its VDD well with ours
         |  p band (substrate, VSS): nfet_01v8        |  >= nwell.2a between the two n-wells
         |  VMID met2 track at mid-height (2.72)      |
    1.43 +  - - - - - - - - - - - - - - - - - - - - - +
         |  VMID n-well band (isolated, body = VMID)  |  n-well reaches the bottom edge: the
    0.00 +------------------------------------------+  flipped row below merges its VMID well

Every cell draws all three bands across its full width, so any cell abuts any other, and rows
abut top-bottom with alternate rows flipped (VDD edge to VDD edge, VSS edge to VSS edge).
Gate contacts sit in two contact channels on the well boundaries (y = 1.53 and y = 3.23),
which carry the nitride poly cut (npc) and no implant.

Row edges (a cell's shapes near y = 0 and y = 5.44 face the flipped neighbour row's), all derived
from the rule table below:

* pFET diffusion stays EDGE_DIFF = poly.8 + poly.2 / 2 (0.235) from the edge, so that two gate
  end caps facing each other across the edge are poly.2 apart (VMIDP_Y0, P_Y1);
* hvtp: a strip EDGE_HVTP = hvtp.1 (0.38) tall along both edges in every cell (taps and fill
  too); the hvtp cut around an LVT device, and its lvtn, end at the strip, so that the implants
  of two flipped rows join into one continuous strip with no sliver or notch;
* LVT channels stay LVT_EDGE (0.76) from the edge: LVT_KEEP (> lvtn.9 / 2) from the hvtp strip,
  and at least lvtn.9 - EDGE_DIFF from the edge, since the neighbour's HVT channels may come
  EDGE_DIFF close to it (Magic's lvtn.9: LVT to HVT channel, 0.74). The compiler refuses (CellError)
  an LVT device that does not fit (LVT_VMIDP_Y0, LVT_P_Y1): re-finger it.

Tap policy (TAP_PITCH_SITES, shared with the P&R flow and the abutment array): a tap group every
56 sites, at most 50 sites of cells between two groups.
"""
from __future__ import annotations

from dataclasses import dataclass

from .geom import Layout, snap, snap_up
from .rules import rule

# -- frame ---------------------------------------------------------------------------------
TRACKS = 16
TRACK = 0.34            # horizontal (y) track pitch
HEIGHT = TRACKS * TRACK  # 5.44
SITE = 0.46             # our SITE width; x tracks at SITE/2 + k*SITE
SITE_NAME = "evtrit_site"
RAIL_W = 0.48           # VDD / VSS met1 rails, centred on the cell edges
VMID_Y = HEIGHT / 2     # VMID met2 track, centred at mid-height
VMID_W = 0.48
LI_RAIL_W = 0.17        # li1 strip under each met1 rail, with mcons at every site


# -- tap policy (latch-up LU.2 / LU.3: every n-diffusion within 15 um of a p-tap and every
# p-diffusion within 15 um of an n-tap, Magic's full DRC style) -------------------------------
# A tap group (tap_vdd, tap_vss, tap_vmid, 2 sites each) at both ends of every row and every
# TAP_PITCH_SITES sites along it: between two groups a run of at most TAP_RUN_SITES sites of
# cells. The P&R flow (flow/openroad/common.tcl: TAP_PITCH 26 um -> PITCH_SITES =
# floor(26 / 0.46) = 56, GROUP_SITES 6; taps.tcl places the groups exactly PITCH_SITES apart)
# and the abutment array (abut.py) follow this same policy; tests/test_abut.py checks that the
# flow's Tcl names the same numbers.
TAP_GROUP_SITES = 6
TAP_PITCH_SITES = 56
TAP_RUN_SITES = TAP_PITCH_SITES - TAP_GROUP_SITES   # 50 sites = 23.0 um
LATCHUP_TAP_DISTANCE = 15.0                          # LU.2 / LU.3 (Magic: "must be < 15.0um")


def track_y(k: int) -> float:
    return round(TRACK / 2 + k * TRACK, 3)


def track_x(i: int) -> float:
    return round(SITE / 2 + i * SITE, 3)


CONTACT_HALF = 0.085    # half an mcon landing on li1 (ct.1 / 2): a track point is usable inside li1


def track_points(rects, sites: int):
    """The track intersections (x, y) whose contact square lies inside one of ``rects``
    (x0, y0, x1, y1 in um) of a cell ``sites`` wide, in rect, x, y order: where a router lands an
    mcon on that li1 without a jog."""
    h = CONTACT_HALF
    for x0, y0, x1, y1 in rects:
        for i in range(sites):
            x = track_x(i)
            if not (x0 + h - 1e-9 <= x <= x1 - h + 1e-9):
                continue
            for k in range(TRACKS):
                y = track_y(k)
                if y0 + h - 1e-9 <= y <= y1 - h + 1e-9:
                    yield x, y


# -- bands (derived from the rule table; see docs/template.md) --------------------------------
CH_LO = track_y(4)      # 1.53: gate-contact channel between VMID pFETs and nFETs
CH_HI = track_y(9)      # 3.23: gate-contact channel between nFETs and VDD pFETs
_LIC = rule("licon.1")
# poly licon to p-diffusion: licon.9 (0.11 to psdm) + implant enclosure; to n-diffusion: licon.14
_PC_TO_PDIFF = snap_up(0.11 + rule("nsd.5a"))   # 0.235, Magic's "(licon.9 + psdm.5a)"
_PC_TO_NDIFF = rule("licon.14")                  # 0.19

# -- the row edges ---------------------------------------------------------------------------
# Rows abut top to bottom with alternate rows flipped, so whatever a cell draws near a row edge
# faces its own mirror image (or any other cell's) across that edge:
# * poly: a gate's end cap (poly.8) must stay poly.2 / 2 from the edge, so that the flipped
#   neighbour's end cap is poly.2 away; diffusion therefore stays EDGE_DIFF from the edge (and
#   difftap.8 inside the n-well, which reaches the edge).
EDGE_DIFF = snap_up(max(rule("difftap.8"), rule("poly.8") + rule("poly.2") / 2))   # 0.235
# * hvtp: every cell draws a continuous hvtp strip EDGE_HVTP (hvtp.1) tall along both row edges
#   (taps and fill too). The hvtp cut around an LVT device ends at the strip, so the union with
#   the flipped neighbour's implants is always the two strips (2 x hvtp.1 tall), never a sliver
#   or a notch (hvtp.1 / hvtp.2 / lvtn.1a / lvtn.2 across the edge).
EDGE_HVTP = rule("hvtp.1")                                                      # 0.38
# * LVT channels keep LVT_KEEP from any hvtp (in x from the hvtp beside their cut, in y from the
#   edge strip): one grid step more than lvtn.9 / 2 (Magic's lvtn.9 is a channel-to-channel
#   distance between LVT and HVT FETs, 0.74 um; an HVT channel is always inside its hvtp).
#   The lvtn over an LVT device ends at the strip, so it encloses the channel by LVT_KEEP there.
LVT_KEEP = round(rule("lvtn.9") / 2 + 0.01, 3)                                  # 0.38
# * lvtn.9 across the edge: an LVT channel faces the flipped neighbour's HVT channels, which
#   may come EDGE_DIFF close to the edge: LVT channels stay lvtn.9 - EDGE_DIFF from the edge.
LVT_EDGE = round(max(EDGE_HVTP + LVT_KEEP, rule("lvtn.9") - EDGE_DIFF), 3)     # 0.76

VMIDP_Y0 = EDGE_DIFF                                            # 0.235
VMIDP_Y1 = snap(CH_LO - _LIC / 2 - _PC_TO_PDIFF)                # 1.21
N_Y0 = snap(CH_LO + _LIC / 2 + _PC_TO_NDIFF)                    # 1.805
N_Y1 = snap(CH_HI - _LIC / 2 - _PC_TO_NDIFF)                    # 2.955
P_Y0 = snap_up(CH_HI + _LIC / 2 + _PC_TO_PDIFF)                 # 3.55
P_Y1 = snap(HEIGHT - EDGE_DIFF)                                 # 5.205
# LVT devices (pfet_01v8_lvt) in the pFET bands: LVT_EDGE from the row edge
LVT_VMIDP_Y0 = LVT_EDGE                                         # 0.76
LVT_P_Y1 = snap(HEIGHT - LVT_EDGE)                              # 4.68

WELL_VMID_Y1 = 1.43     # top of the VMID well: >= VMIDP_Y1 + difftap.8, <= N_Y0 - difftap.9
WELL_VDD_Y0 = 3.33      # bottom of the VDD well: >= N_Y1 + difftap.9, <= P_Y0 - difftap.8

# implants: psdm over both pFET bands, nsdm over the nFET band, each enclosing its diffusion by
# nsd.5a and kept licon.9 away from the gate contacts in the channels
PSDM_VMID = (0.0, snap(VMIDP_Y1 + rule("nsd.5a")))
NSDM_P = (snap(N_Y0 - rule("nsd.5a")), snap(N_Y1 + rule("nsd.5a")))
PSDM_VDD = (snap(P_Y0 - rule("nsd.5a")), HEIGHT)
EDGE_IMPLANT = rule("nsdm.2")   # psdm strip kept along both row edges in every cell
NPC_LO = (snap(CH_LO - _LIC / 2 - rule("licon.15")), snap(CH_LO + _LIC / 2 + rule("licon.15")))
NPC_HI = (snap(CH_HI - _LIC / 2 - rule("licon.15")), snap(CH_HI + _LIC / 2 + rule("licon.15")))


def _check_bands() -> None:
    gap = WELL_VDD_Y0 - WELL_VMID_Y1
    assert gap >= rule("nwell.2a") - 1e-9, "VDD well and VMID well closer than nwell.2a"
    assert WELL_VMID_Y1 >= VMIDP_Y1 + rule("difftap.8") - 1e-9
    assert WELL_VMID_Y1 <= N_Y0 - rule("difftap.9") + 1e-9
    assert WELL_VDD_Y0 >= N_Y1 + rule("difftap.9") - 1e-9
    assert WELL_VDD_Y0 <= P_Y0 - rule("difftap.8") + 1e-9
    assert WELL_VMID_Y1 >= rule("nwell.1") and HEIGHT - WELL_VDD_Y0 >= rule("nwell.1")
    # row edges: end caps poly.2 apart across the edge, LVT channels lvtn.9 from any HVT
    # channel of the flipped neighbour and LVT_KEEP from the hvtp strips
    assert VMIDP_Y0 - rule("poly.8") >= rule("poly.2") / 2 - 1e-9
    assert HEIGHT - P_Y1 - rule("poly.8") >= rule("poly.2") / 2 - 1e-9
    for lvt, hvt in ((LVT_VMIDP_Y0, VMIDP_Y0), (HEIGHT - LVT_P_Y1, HEIGHT - P_Y1)):
        assert lvt + hvt >= rule("lvtn.9") - 1e-9
        assert lvt >= EDGE_HVTP + LVT_KEEP - 1e-9
    assert LVT_KEEP > rule("lvtn.9") / 2 and EDGE_HVTP >= rule("hvtp.1")
    # the lvtn over an LVT device (well edge to the strip) is at least lvtn.1a tall
    assert WELL_VMID_Y1 - EDGE_HVTP >= rule("lvtn.1a") and HEIGHT - EDGE_HVTP - WELL_VDD_Y0 >= rule("lvtn.1a")
    # taps: a diffusion in a run is at most half a tap pitch from the nearest tap of its kind
    # (each tap of a group repeats TAP_PITCH_SITES sites later)
    assert TAP_PITCH_SITES * SITE / 2 < LATCHUP_TAP_DISTANCE
    # channel contacts keep licon.4 from diffusion licons (npc bands)
    assert NPC_LO[1] + rule("licon.4") <= N_Y0 + rule("licon.5a") + 1e-9
    assert NPC_HI[0] - rule("licon.4") >= N_Y1 - rule("licon.5a") - 1e-9


_check_bands()


@dataclass(frozen=True)
class Band:
    name: str
    y0: float   # lowest diffusion edge allowed
    y1: float   # highest diffusion edge allowed
    device: str  # "p" or "n"
    lvt_y0: float = 0.0   # the same for LVT devices (pFET bands: LVT_EDGE from the row edge)
    lvt_y1: float = 0.0


BANDS = {
    "vmid": Band("vmid", VMIDP_Y0, VMIDP_Y1, "p", LVT_VMIDP_Y0, VMIDP_Y1),
    "n": Band("n", N_Y0, N_Y1, "n", N_Y0, N_Y1),
    "vdd": Band("vdd", P_Y0, P_Y1, "p", P_Y0, LVT_P_Y1),
}


# the parts of the hvtp over the pFET bands that an LVT device may cut (the rest is the edge
# strips); the lvtn over an LVT device spans the same y range
LVT_HVTP_BANDS = ((EDGE_HVTP, WELL_VMID_Y1), (WELL_VDD_Y0, HEIGHT - EDGE_HVTP))


def width_sites(w: float) -> int:
    n = round(w / SITE)
    if abs(n * SITE - w) > 1e-6:
        raise ValueError(f"cell width {w} is not a multiple of the {SITE} um site")
    return n


def frame(cell: Layout, sites: int, *, implants: bool = True, npc: bool = True,
          p_band_implant: str = "nsdm", vdd_band_implant: str = "psdm",
          vmid_band_implant: str = "psdm", lvt_cuts: tuple = (), vmid: bool = False) -> float:
    """Draw the parts every cell shares: boundary, areaid.standardc, wells, implant and npc
    bands, VDD/VSS rails (met1 over li1 with mcons) and their pins; with ``vmid`` (a cell that
    uses VMID: a device terminal on it, or the VMID-well tap) also the VMID met2 track and its
    pin. A cell without VMID leaves met2 free for the router's vertical wires."""
    w = round(sites * SITE, 3)
    cell.rect("prBoundary", 0, 0, w, HEIGHT, purpose="boundary")
    cell.rect("areaid", 0, 0, w, HEIGHT, purpose="standardc")
    # wells
    cell.rect("nwell", 0, 0, w, WELL_VMID_Y1)
    cell.rect("nwell", 0, WELL_VDD_Y0, w, HEIGHT)
    if implants:
        # one implant per band; the strip along each row edge (EDGE_IMPLANT wide) is always
        # psdm, whatever the band holds, so that rows abutting top to bottom (flipped) never
        # meet a different implant across the edge; bands of the same implant are joined across
        # the channel between them (nsdm.1 / psdm.1 would flag the 0.345 um gap)
        e = EDGE_IMPLANT
        bands = []
        if vmid_band_implant == "psdm":
            bands.append(["psdm", PSDM_VMID[0], PSDM_VMID[1]])
        else:
            bands += [["psdm", 0.0, e], [vmid_band_implant, e, PSDM_VMID[1]]]
        bands.append([p_band_implant, *NSDM_P])
        if vdd_band_implant == "psdm":
            bands.append(["psdm", *PSDM_VDD])
        else:
            bands += [[vdd_band_implant, PSDM_VDD[0], HEIGHT - e], ["psdm", HEIGHT - e, HEIGHT]]
        merged: list[list] = []
        for kind, y0, y1 in bands:
            if merged and merged[-1][0] == kind and y0 - merged[-1][2] < rule("nsdm.1"):
                merged[-1][2] = y1
            else:
                merged.append([kind, y0, y1])
        for kind, y0, y1 in merged:
            cell.rect(kind, 0, y0, w, y1)
    # hvtp over both pFET bands in every cell (taps and fill too), so that it is continuous
    # along rows and across the row edges; cut away around LVT gates, but never in the strip
    # EDGE_HVTP tall along each row edge (LVT_HVTP_BANDS)
    cell.rect("hvtp", 0, 0.0, w, EDGE_HVTP)
    cell.rect("hvtp", 0, HEIGHT - EDGE_HVTP, w, HEIGHT)
    for y0, y1 in LVT_HVTP_BANDS:
        x = 0.0
        for a, b, _ in sorted(c for c in lvt_cuts if y0 <= c[2] <= y1):
            if a - x >= rule("hvtp.1"):
                cell.rect("hvtp", x, y0, a, y1)
            x = b
        if w - x >= rule("hvtp.1"):
            cell.rect("hvtp", x, y0, w, y1)
    if npc:
        cell.rect("npc", 0, NPC_LO[0], w, NPC_LO[1])
        cell.rect("npc", 0, NPC_HI[0], w, NPC_HI[1])
    # rails
    for y, net in ((0.0, "VSS"), (HEIGHT, "VDD")):
        cell.rect("met1", 0, y - RAIL_W / 2, w, y + RAIL_W / 2)
        cell.rect("met1", 0, y - RAIL_W / 2, w, y + RAIL_W / 2, purpose="pin")
        cell.label("met1", net, w / 2, y)
        cell.rect("li1", 0, y - LI_RAIL_W / 2, w, y + LI_RAIL_W / 2)
        for i in range(sites):
            cell.rect_c("mcon", track_x(i), y, rule("ct.1"), rule("ct.1"))
    if vmid:
        cell.rect("met2", 0, VMID_Y - VMID_W / 2, w, VMID_Y + VMID_W / 2)
        cell.rect("met2", 0, VMID_Y - VMID_W / 2, w, VMID_Y + VMID_W / 2, purpose="pin")
        cell.label("met2", "VMID", w / 2, VMID_Y)
    return w


# The power grid's VMID strap: a met3 strap along the middle of every row, over the VMID met2
# track of the cells that carry one, with a via2 down to each such cell, one per
# VMID_VIA_PITCH um of track and at least one (the P&R flow: flow/openroad/pdn.tcl and vmid.tcl;
# the abutment array and the macro build draw the same).
VMID_STRAP_W = 0.48
VMID_VIA_PITCH = 5.0


def vmid_via_xs(x0: float, x1: float) -> list[float]:
    """x of the via2 cuts from the row's VMID strap onto a VMID track spanning x0..x1 (um),
    on the 5 nm grid: as flow/openroad/vmid.tcl places them."""
    a, b = round(x0 * 1000), round(x1 * 1000)
    n = max(1, int((b - a) / (VMID_VIA_PITCH * 1000)))
    return [((a + ((b - a) * (2 * k + 1)) // (2 * n)) // 5 * 5) / 1000 for k in range(n)]


def vmid_strap(lay: Layout, x0: float, x1: float, y_mid: float, tracks: list[tuple[float, float]]) -> None:
    """Draw a row's VMID strap (met3, x0..x1, centred on y_mid) and a via2 onto each VMID track
    (x spans) of the row: what the P&R flow's power grid does (pdn.tcl, vmid.tcl)."""
    lay.rect("met3", x0, snap(y_mid - VMID_STRAP_W / 2), x1, snap(y_mid + VMID_STRAP_W / 2))
    v = rule("via2.1a")
    for a, b in tracks:
        for x in vmid_via_xs(a, b):
            lay.rect("via2", snap(x - v / 2), snap(y_mid - v / 2), snap(x + v / 2), snap(y_mid + v / 2))


def has_vmid_track(cell) -> bool:
    """Whether a cell carries the VMID met2 track (its VMID pin)."""
    return any(lb.layer == "met2" and lb.text == "VMID" for lb in cell.labels)


def rail_met2_clashes(cell) -> list[tuple[int, int, int, int]]:
    """Cell met2 (drawing) that a power grid's via stack on a rail would short or crowd: the grid
    may land a via stack anywhere on the VDD / VSS rails, with a met2 pad as wide as the rail, so
    every cell met2 keeps the met2 spacing (m2.2) from both rail bands. Returns the offenders (nm)."""
    from .rules import rule
    keep = round((RAIL_W / 2 + rule("m2.2")) * 1000)
    top = round(HEIGHT * 1000)
    return [(b.x0, b.y0, b.x1, b.y1) for b in cell.boxes
            if b.layer == "met2" and b.purpose == "drawing" and (b.y0 < keep or b.y1 > top - keep)]
