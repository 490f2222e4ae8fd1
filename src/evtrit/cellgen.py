"""The cell compiler: places diffusion chains on the template's bands, joins gates with poly,
puts gate contacts in the contact channels and hands every net to the router.

A cell's layout source describes it as chains of devices per band, like a stick diagram::

    Chain("n",   col=2, w=0.65, items=["VSS", "A", "Y"])   # S/D, gate, S/D, gate, S/D ...
    Chain("vdd", col=2, w=1.00, items=["VDD", "A", "Y"])

``col`` is the half-site column (x = col * 0.23 um) of the chain's first S/D; S/D columns sit on
even columns (site edges) and minimum-length gates on the odd columns between them (the x
routing tracks). The schematic (cells/cdl/NAME.cdl, a source file) is a separate description of
the same circuit, and LVS compares the two.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from . import devices as D
from . import template as T
from .geom import Layout, snap
from .router import Grid, Rect, RouteError, Router, rect_c, sky130_cuts, sky130_metals
from .rules import rule

# pin access keep-out: the kit's M1M2_PR_M pad (met1 0.32 x 0.26), room for an mcon and a via1
PIN_KEEPOUT = (0.32, 0.26)
PDN_PAD = "~pdn_rail_via"   # reserved met2 over the rails (the power grid's via pads), not a net
# in-cell met1, from the strictest to the loosest: "tracks" all met1 on the track grid (every
# cell, but for the dense ones that declare a looser grid in Spec.met1_grids); "jumpers"
# horizontal met1 and every landing on the y tracks, vertical jumpers also on S/D columns;
# "free" any point of the half-track grid (build() takes the first the cell routes on)
MET1_GRIDS = ("tracks", "jumpers", "free")

HALF = T.SITE / 2           # 0.23: column pitch
# S/D li1 strips keep li.3 from the li1 strips under the rails
LI_WINDOW = (T.LI_RAIL_W / 2 + rule("li.3"), T.HEIGHT - T.LI_RAIL_W / 2 - rule("li.3"))
RAIL_NETS = ("VSS", "VDD", "VMID")
DEFAULT_KIND = {"vmid": "pfet_hvt", "n": "nfet", "vdd": "pfet_hvt"}
BAND_ORDER = ("vmid", "n", "vdd")


@dataclass
class Chain:
    band: str
    col: int
    items: list[str]
    w: float
    kind: str | None = None
    l: float | None = None
    align: str | None = None     # "lo", "hi" or "mid" inside the band


@dataclass
class Spec:
    name: str
    sites: int
    chains: list[Chain]
    pins: dict[str, str]                       # pin -> "input" / "output" / "inout"
    contact: dict[tuple[int, str], str] = field(default_factory=dict)  # (gate col, band) -> "lo"/"hi"
    pin_at: dict[str, tuple[int, int]] = field(default_factory=dict)   # pin -> (col, row) hint
    route_order: list[str] = field(default_factory=list)
    allow_met2: bool = False                   # let the router use met2 (dense cells)
    li1_outputs: bool = True                   # keep gate pads off the outputs' li1 drops
    track_pads: bool = True                    # inputs' pads on x tracks first, second contacts
    met1_grids: tuple = ("tracks",)            # the MET1_GRIDS to try, in order (dense cells)
    attempts: int = 12                         # rip-up-and-reroute orderings to try
    met2_cost: float = 4.0                     # router cost of met2 per um (li1 1.0, met1 1.6)
    frame: dict = field(default_factory=dict)  # extra template.frame arguments
    extra: object = None                       # callable(cell, spec) drawing anything special


@dataclass
class Gate:
    x: float
    col: int
    band: str
    net: str
    y0: float      # poly extent (with end caps)
    y1: float
    l: float
    kind: str


@dataclass
class Built:
    cell: Layout
    spec: Spec
    pin_shapes: dict[str, list[tuple[float, float, float, float]]]
    obs: dict[str, list[tuple[float, float, float, float]]]
    devices: list[tuple[str, float, float, int]]   # (kind, w, l, fingers) as drawn
    # met1 of each signal pin's own net: part of the pin (drawn with met1.pin too), since as an
    # obstruction it would cover the pin's own contact landings
    pin_m1: dict[str, list[tuple[float, float, float, float]]] = field(default_factory=dict)
    # how the in-cell met1 sits on the track grid (MET1_GRIDS), see build()
    met1_grid: str = "tracks"


class CellError(RuntimeError):
    pass


def _band_y(band: str, w: float, align: str | None, kind: str = "") -> float:
    b = T.BANDS[band]
    lo, hi = (b.lvt_y0, b.lvt_y1) if kind == "pfet_lvt" else (b.y0, b.y1)
    if w > hi - lo + 1e-9:
        what = "LVT devices in the" if kind == "pfet_lvt" else "the"
        raise CellError(f"W = {w} does not fit {what} {band} band ({hi - lo:.3f} um, "
                        f"diffusion {lo} .. {hi}): split the device into more fingers")
    align = align or {"vmid": "hi", "n": "hi", "vdd": "lo"}[band]
    if align == "lo":
        return lo
    if align == "hi":
        return snap(hi - w)
    return snap((lo + hi - w) / 2)


def _check_lvt_edge(name: str, band: str, y0: float, y1: float) -> None:
    """lvtn.9 across the row edge: an LVT channel faces the HVT channels of the flipped
    neighbour row, which may come as close as T.EDGE_DIFF to the edge; and it keeps LVT_KEEP
    from the hvtp strip along the edge."""
    edge = y0 if band == "vmid" else T.HEIGHT - y1
    need = max(rule("lvtn.9") - T.EDGE_DIFF, T.EDGE_HVTP + T.LVT_KEEP)
    if edge < need - 1e-9:
        raise CellError(f"{name}: LVT channel in the {band} band {edge:.3f} um from the row edge; "
                        f"lvtn.9 across the edge (and the hvtp edge strip) need {need:.3f} um: "
                        "split the device into more, narrower fingers")


def _half_cols(l: float) -> int:
    return max(1, math.ceil(D.sd_pitch(l) / HALF - 1e-9))


def build(spec: Spec) -> Built:
    cell = Layout(spec.name)
    # the VMID met2 track only in cells with a device terminal on VMID (docs/template.md)
    uses_vmid = any("VMID" in ch.items for ch in spec.chains)
    W = T.frame(cell, spec.sites, lvt_cuts=_lvt_cuts(spec), vmid=uses_vmid, **spec.frame)
    # well and substrate potentials are ports of the cell, named as the rails they belong to
    for net, layer, y in (("VDD", "nwell", (T.WELL_VDD_Y0 + T.HEIGHT) / 2),
                          ("VMID", "nwell", T.WELL_VMID_Y1 / 2),
                          ("VSS", "pwell", (T.WELL_VMID_Y1 + T.WELL_VDD_Y0) / 2)):
        cell.rect(layer, 0.0, snap(y - 0.085), 0.17, snap(y + 0.085), purpose="pin")
        cell.label(layer, net, 0.085, snap(y))

    # -- count S/D occurrences to find uncontacted series nodes --------------------------------
    occ: dict[str, int] = {}
    for ch in spec.chains:
        for k, net in enumerate(ch.items):
            occ[net] = occ.get(net, 0) + 1
    for p in spec.pins:
        occ[p] = occ.get(p, 0) + 2

    # gate x-spans of every chain, to pick the n band's alignment: an nFET whose gate comes
    # within poly.2 (in x) of a gate in the VDD band that is not its own column continued
    # (another net, or another position) sits low, leaving the upper
    # channel to that gate's contact (and likewise high under a VMID-band gate)
    spans: list[tuple[str, float, float, str]] = []
    for ch in spec.chains:
        l = ch.l or D.min_length(ch.kind or DEFAULT_KIND[ch.band])
        hc = _half_cols(l)
        for k in range(1, len(ch.items), 2):
            x = (ch.col + hc * k) * HALF
            spans.append((ch.band, x - l / 2, x + l / 2, ch.items[k]))

    def auto_align(ch: Chain) -> str | None:
        if ch.align or ch.band != "n":
            return ch.align
        l = ch.l or D.min_length("nfet")
        hc = _half_cols(l)
        up = dn = False
        for k in range(1, len(ch.items), 2):
            x = (ch.col + hc * k) * HALF
            a0, a1 = x - l / 2, x + l / 2
            for band, b0, b1, net in spans:
                near = b0 < a1 + rule("poly.2") and a0 < b1 + rule("poly.2")
                same_column = net == ch.items[k] and abs((b0 + b1) / 2 - x) < 1e-6
                if near and not same_column:
                    up |= band == "vdd"
                    dn |= band == "vmid"
        if up and dn:
            return "mid"
        return "lo" if up else "hi"

    gates: list[Gate] = []
    sd_terms: list[tuple[str, Rect]] = []
    diff_spans: dict[str, list[tuple[float, float]]] = {b: [] for b in BAND_ORDER}
    lvt_spans: dict[str, list[tuple[float, float]]] = {b: [] for b in BAND_ORDER}
    devices: list[tuple[str, float, float, int]] = []
    for ch in spec.chains:
        if ch.band not in T.BANDS:
            raise CellError(f"{spec.name}: unknown band {ch.band!r}")
        if len(ch.items) % 2 != 1 or len(ch.items) < 3:
            raise CellError(f"{spec.name}: chain items must be S/D, gate, S/D, ... (odd count)")
        kind = ch.kind or DEFAULT_KIND[ch.band]
        if (kind == "nfet") != (ch.band == "n"):
            raise CellError(f"{spec.name}: {kind} cannot sit in the {ch.band} band")
        l = ch.l or D.min_length(kind)
        hc = _half_cols(l)
        y0 = _band_y(ch.band, ch.w, auto_align(ch), kind)
        if kind == "pfet_lvt":
            _check_lvt_edge(spec.name, ch.band, y0, snap(y0 + ch.w))
        nf = (len(ch.items) - 1) // 2
        contacts = []
        for k in range(0, len(ch.items), 2):
            net = ch.items[k]
            contacts.append(occ.get(net, 0) > 1 or net in RAIL_NETS)
        m = D.mos(cell, kind, ch.col * HALF, y0, ch.w, l=l, nf=nf, contacts=contacts,
                  half=hc * HALF, marker=False, li_window=LI_WINDOW)
        devices.append((kind, ch.w, l, nf))
        x0, x1 = m.x0, m.x1
        if x0 < rule("difftap.3") / 2 - 1e-9 or x1 > W - rule("difftap.3") / 2 + 1e-9:
            raise CellError(f"{spec.name}: chain at col {ch.col} too close to the cell edge")
        for (a, b) in diff_spans[ch.band]:
            if not (x1 + rule("difftap.3") <= a + 1e-9 or b + rule("difftap.3") <= x0 + 1e-9):
                raise CellError(f"{spec.name}: chains overlap or closer than difftap.3 in band {ch.band}")
        diff_spans[ch.band].append((x0, x1))
        if kind == "pfet_lvt":
            lvt_spans[ch.band].append((m.gates[0] - l / 2, m.gates[-1] + l / 2))
        for k, c in enumerate(contacts):
            if c:
                x = m.sd[k]
                sd_terms.append((ch.items[2 * k], Rect(x - D.LICON / 2, m.li_y0, x + D.LICON / 2, m.li_y1)))
        endcap = rule("poly.8")
        for k, gx in enumerate(m.gates):
            gates.append(Gate(gx, ch.col + hc * (2 * k + 1), ch.band, ch.items[2 * k + 1],
                              snap(y0 - endcap), snap(m.y1 + endcap), l, kind))

    for band, spans in lvt_spans.items():
        for a, b in spans:
            # from the well edge to the hvtp strip along the row edge (never into it)
            yb = T.LVT_HVTP_BANDS[0] if band == "vmid" else T.LVT_HVTP_BANDS[1]
            ln = max(rule("lvtn.1a"), b - a)
            c = (a + b) / 2
            cell.rect("lvtn", snap(c - ln / 2), yb[0], snap(c + ln / 2), yb[1])

    # -- poly groups: gates of one net in adjacent bands whose x-spans overlap by a gate width
    # join into one poly shape (a 1 um gate above two 0.15 um gates of its net joins both) -----
    parent = list(range(len(gates)))

    def find(i: int) -> int:
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    links: list[tuple[Gate, Gate, float, float]] = []
    for i, a in enumerate(gates):
        for j, b in enumerate(gates):
            if BAND_ORDER.index(b.band) - BAND_ORDER.index(a.band) != 1 or a.net != b.net:
                continue
            x0, x1 = max(a.x - a.l / 2, b.x - b.l / 2), min(a.x + a.l / 2, b.x + b.l / 2)
            if x1 - x0 >= rule("poly.1a") - 1e-9:
                # (a partial overlap narrower than a gate would leave a ledge: those gates stay
                # apart, each with its own contact)
                parent[find(i)] = find(j)
                links.append((a, b, x0, x1))
    members: dict[int, list[Gate]] = {}
    for i, g in enumerate(gates):
        members.setdefault(find(i), []).append(g)
    groups = sorted(members.values(), key=lambda gs: (min(g.col for g in gs), BAND_ORDER.index(gs[0].band)))
    for gs in groups:
        gs.sort(key=lambda g: (BAND_ORDER.index(g.band), g.col))
    for a, b, x0, x1 in links:
        cell.rect("poly", snap(x0), a.y1, snap(x1), b.y0)

    # -- gate contacts in the channels ------------------------------------------------------------
    pads: list[tuple[str, Rect, Rect]] = []   # (net, poly pad, li pad)
    pad_terms: list[tuple[str, Rect]] = []
    def grp_rects(grp: list[Gate]) -> list[Rect]:
        rs = [Rect(g.x - g.l / 2, g.y0, g.x + g.l / 2, g.y1) for g in grp]
        for a, b, x0, x1 in links:
            if any(a is g for g in grp):
                rs.append(Rect(x0, a.y1, x1, b.y0))
        return rs

    def rdist(ra: list[Rect], rb: list[Rect]) -> float:
        return min(x.dist(y) for x in ra for y in rb)

    # each group: its gates, its poly shapes (gates, joins, later its pad) and its extent
    polys = [(grp, grp_rects(grp)) for grp in groups]
    px, py = D.POLY_PAD
    lw, lh = D.LICON + 2 * rule("li.5"), D.LICON
    # S/D columns where one net has strips on both sides of a channel will want a straight li1
    # drop through it: keep the gate pads clear of those
    through: list[tuple[str, Rect]] = []
    strips: dict[float, list[tuple[str, Rect]]] = {}
    for net, r in sd_terms:
        strips.setdefault(round((r.x0 + r.x1) / 2, 3), []).append((net, r))
    drops: list[tuple[str, Rect]] = []
    for net, r in sd_terms:
        # supply drops (VSS from the n band down to its rail, VMID to the mid-height track) are
        # kept clear where possible; where not, the router takes the supply another way
        if net == "VSS" and r.y0 > T.CH_LO:
            drops.append((net, Rect(r.x0, T.CH_LO - 0.2, r.x1, r.y0)))
        if net == "VMID" and (r.y1 < T.CH_LO or r.y0 > T.CH_HI):
            drops.append((net, Rect(r.x0, min(r.y1, T.VMID_Y), r.x1, max(r.y0, T.VMID_Y))))
    for x, lst in strips.items():
        for (n1, r1) in lst:
            for (n2, r2) in lst:
                if n1 == n2 and r1.y1 < r2.y0 and n1 not in RAIL_NETS:
                    through.append((n1, Rect(r1.x0, r1.y1, r1.x1, r2.y0)))
    # an output with strips on both sides of a channel in different columns (joining an nFET
    # drain and a pFET drain) will want an li1 drop through the channel from one of them: keep
    # the pads clear of each such strip's way across the channel too (outputs on li1 alone)
    for net in sorted({n for n, _ in sd_terms if spec.pins.get(n) == "output" and spec.li1_outputs}):
        rs = [r for n, r in sd_terms if n == net]
        for r in rs:
            for cy in (T.CH_LO, T.CH_HI):
                if r.y0 > cy and any(o.y1 < cy for o in rs):      # strip above, another below
                    through.append((net, Rect(r.x0, cy - 0.2, r.x1, r.y0)))
                if r.y1 < cy and any(o.y0 > cy for o in rs):      # strip below, another above
                    through.append((net, Rect(r.x0, r.y1, r.x1, cy + 0.2)))
    def on_track(x: float) -> bool:
        """A pad's li1 (LICON + 2 li.5 wide) centred at x holds an x track's contact square."""
        return any(abs(x - T.track_x(i)) <= (lw - D.LICON) / 2 + 1e-9 for i in range(spec.sites))

    def find_pad(gi: int, grp: list[Gate], prs: list[Rect], chans, pin: bool, levels=(2, 1, 0)):
        """The first legal gate contact of group gi: (x, cy, pp, lp, ext, gr, joined) or None.
        Constraint levels: keep clear of signal drops and supply drops, then only of signal
        drops, then of nothing (the router then takes those nets over met1). A pin's pad tries
        the positions whose li1 holds an x track first (out to a site from the gate), so that a
        P&R router lands on it without an li1 stub that would cut the cell's own li1 routes."""
        net = grp[0].net
        for level, (cname, cy) in [(k, c) for k in levels for c in chans]:
            # the pad sits on one of the group's gates next to the channel, at an offset
            near_ch = sorted(grp, key=lambda g: (min(abs(g.y0 - cy), abs(g.y1 - cy)), g.x))
            cands = [(g, round(k * 0.01 * sgn, 2)) for k in range(0, 21) for g in near_ch for sgn in (1, -1)]
            if pin:
                far = [(g, round(k * 0.01 * sgn, 2)) for k in range(21, 47) for g in near_ch for sgn in (1, -1)]
                cands = sorted(cands + far, key=lambda c: not on_track(snap(c[0].x + c[1])))
            for g0, off in cands:
                x = snap(g0.x + off)
                gr = Rect(g0.x - g0.l / 2, g0.y0, g0.x + g0.l / 2, g0.y1)
                pp = rect_c(x, cy, px, py)
                # the pad reaches over the gate by at least a poly width (or the whole gate), so
                # that an offset pad never leaves a narrow poly neck
                need = min(rule("poly.1a"), gr.x1 - gr.x0)
                if min(pp.x1, gr.x1) - max(pp.x0, gr.x0) < need - 1e-9:
                    if (pp.x0 + pp.x1) < (gr.x0 + gr.x1):     # pad left of the gate: reach right
                        pp = Rect(pp.x0, pp.y0, max(pp.x1, gr.x0 + need), pp.y1)
                    else:                                      # pad right of the gate: reach left
                        pp = Rect(min(pp.x0, gr.x1 - need), pp.y0, pp.x1, pp.y1)
                # own poly just above or below the pad (a gate end across the channel) is reached
                for r in prs:
                    if 1e-9 < r.dist(pp) < rule("poly.2") - 1e-9 and min(r.x1, pp.x1) > max(r.x0, pp.x0):
                        pp = Rect(pp.x0, r.y1 if r.y1 < pp.y0 else pp.y0, pp.x1, r.y0 if r.y0 > pp.y1 else pp.y1)
                # gates of the same net that the pad would come near are taken into the pad
                # (one poly shape, and they need no contact of their own)
                joined = []
                for _ in range(2):
                    for gj, (og, orr) in enumerate(polys):
                        if gj != gi and og[0].net == net and gj not in joined and \
                                0 < rdist(orr, [pp]) < rule("poly.2") - 1e-9:
                            joined.append(gj)
                            near = min(orr, key=lambda r: r.dist(pp))
                            # reach it in x, and in y across any gap between them
                            pp = Rect(min(pp.x0, near.x0), near.y1 if near.y1 < pp.y0 else pp.y0,
                                      max(pp.x1, near.x1), near.y0 if near.y0 > pp.y1 else pp.y1)
                lp = rect_c(x, cy, lw, lh)
                # the poly from the gate to the pad: the part of the gate column the pad covers
                ext = Rect(max(gr.x0, pp.x0), min(gr.y0, pp.y0), min(gr.x1, pp.x1), max(gr.y1, pp.y1))
                # inside the cell: li1 and poly half their spacing from the cell edges, so that
                # any neighbour abuts (the router keeps the same margin)
                if lp.x0 < 0.085 - 1e-9 or lp.x1 > W - 0.085 + 1e-9 or \
                        min(pp.x0, ext.x0) < rule("poly.2") / 2 - 1e-9 or max(pp.x1, ext.x1) > W - rule("poly.2") / 2 + 1e-9:
                    continue
                # the pad may touch its own group's poly, or keep poly.2 from it (no notch)
                ok = all(_no_notch(r, q, prs + [pp, ext]) for r in prs for q in (pp, ext))
                for gj, (og, orr) in enumerate(polys):
                    if gj == gi or gj in joined:
                        continue
                    d = rdist(orr, [pp, ext])
                    if og[0].net == net and d <= 1e-9:
                        continue   # same net and touching: one poly shape
                    if d < rule("poly.2") - 1e-9:
                        ok = False
                        break
                for onet, opp, olp in pads:
                    if onet == net and abs((olp.y0 + olp.y1) / 2 - cy) < 1e-6:
                        # same net, same channel: bridged into one bar below, but the two
                        # licons keep licon.2 apart
                        if abs((olp.x0 + olp.x1) / 2 - x) < D.LICON + rule("licon.2") - 1e-9:
                            ok = False
                            break
                        continue
                    if opp.dist(pp) < rule("poly.2") - 1e-9 or olp.dist(lp) < rule("li.3") - 1e-9:
                        ok = False
                        break
                for onet, r in sd_terms + (through if level >= 1 else []) + (drops if level >= 2 else []):
                    if r.dist(lp) < rule("li.3") - 1e-9:
                        ok = False
                        break
                if ok:
                    return x, cy, pp, lp, ext, gr, joined
        return None

    def draw_pad(gi, grp, prs, found) -> None:
        x, cy, pp, lp, ext, gr, joined = found
        if pp.y0 > gr.y1:
            cell.rect("poly", snap(ext.x0), snap(gr.y1), snap(ext.x1), snap(pp.y0 + 0.05))
        elif pp.y1 < gr.y0:
            cell.rect("poly", snap(ext.x0), snap(pp.y1 - 0.05), snap(ext.x1), snap(gr.y0))
        D.poly_contact(cell, x, cy, li_vertical=False)
        cell.rect("poly", snap(pp.x0), snap(pp.y0), snap(pp.x1), snap(pp.y1))
        polys[gi] = (grp, prs + [pp, ext])
        contacted.update(joined)
        pads.append((grp[0].net, pp, lp))

    def channels(grp: list[Gate], prs: list[Rect]):
        bands = [g.band for g in grp]
        # the gate the pad attaches to: the one nearest the channel, extended to it
        prect = Rect(min(r.x0 for r in prs), min(r.y0 for r in prs), max(r.x1 for r in prs), max(r.y1 for r in prs))
        chans = []
        if "vmid" in bands or "n" in bands:
            chans.append(("lo", T.CH_LO))
        if "n" in bands or "vdd" in bands:
            chans.append(("hi", T.CH_HI))
        # prefer a channel the group already crosses, then the nearer one
        chans.sort(key=lambda c: (not (prect.y0 < c[1] < prect.y1), abs((prect.y0 + prect.y1) / 2 - c[1])))
        return chans

    contacted: set[int] = set()
    inputs = {p for p, d in spec.pins.items() if d == "input"}
    for gi, (grp, prs) in enumerate(polys):
        if gi in contacted:
            continue   # joined into a same-net neighbour's pad
        chans = channels(grp, prs)
        want = spec.contact.get((grp[0].col, grp[0].band))
        if want:
            chans = [c for c in chans if c[0] == want]
        found = find_pad(gi, grp, prs, chans, grp[0].net in inputs and spec.track_pads)
        if found is None:
            raise CellError(f"{spec.name}: no room for the gate contact of {grp[0].net} at col {grp[0].col}")
        draw_pad(gi, grp, prs, found)

    # inputs with fewer than two track crossings get a second contact where one fits (in the
    # other channel, or elsewhere in the same one), clear of every drop: two access points for
    # the P&R router, joined through the gate's poly
    def crossings(net: str) -> set:
        return set(T.track_points([(lp.x0, lp.y0, lp.x1, lp.y1) for n, _, lp in pads if n == net], spec.sites))
    second: set[int] = set()     # indices in pads of the second contacts
    for net in sorted(inputs if spec.track_pads else ()):
        if len(crossings(net)) >= 2:
            continue
        for gi, (grp, prs) in enumerate(polys):
            if grp[0].net != net or gi in contacted:
                continue
            have = {round((p[2].y0 + p[2].y1) / 2, 3) for p in pads if p[0] == net}
            chans = sorted(channels(grp, prs), key=lambda c: round(c[1], 3) in have)
            found = find_pad(gi, grp, prs, chans, True, levels=(2,))
            if found and on_track(found[0]) and (found[0], found[1]) not in {
                    (round((p[2].x0 + p[2].x1) / 2, 3), round((p[2].y0 + p[2].y1) / 2, 3)) for p in pads}:
                draw_pad(gi, grp, prs, found)
                second.add(len(pads) - 1)
                break

    # same-net pads in one channel closer than the spacing rules become one bar (poly and li1)
    # (a bar made only of second contacts is no routing terminal: the gate's poly joins it to its
    # net already; it is a fixed shape of the net, and part of its pin)
    bars: dict[tuple[str, float], list[tuple[Rect, Rect, bool]]] = {}
    for k, (net, pp, lp) in enumerate(pads):
        bars.setdefault((net, round((lp.y0 + lp.y1) / 2, 3)), []).append((pp, lp, k in second))
    pad_terms = []
    alt_terms: list[tuple[str, Rect]] = []
    for (net, cy), lst in sorted(bars.items()):
        lst.sort(key=lambda t: t[1].x0)
        runs = [[lst[0]]]
        for pp, lp, alt in lst[1:]:
            if lp.x0 - runs[-1][-1][1].x1 < rule("li.3") or pp.x0 - runs[-1][-1][0].x1 < rule("poly.2"):
                runs[-1].append((pp, lp, alt))
            else:
                runs.append([(pp, lp, alt)])
        for run in runs:
            r = _bar(cell, [(pp, lp) for pp, lp, _ in run])
            (alt_terms if all(a for _, _, a in run) else pad_terms).append((net, r))

    # -- routing -----------------------------------------------------------------------------
    keepouts: list = []   # pin-access keep-outs: shapes of the pin's net that are not drawn

    def fresh(pin_access: bool = True, grid: str = "tracks") -> Router:
        metals = sky130_metals()[:3]
        metals[1].cost = 1.6
        metals[2].cost = spec.met2_cost
        # met1 on the track grid (the P&R router's), ``grid`` = MET1_GRIDS[0]: horizontal wires
        # and every landing on the y tracks (odd rows of the half-track grid), vertical wires on
        # the x tracks (odd half-columns), so that in-cell met1 blocks only the tracks it sits
        # on. A dense cell that finds no such routing tries "jumpers": short vertical met1
        # jumpers also on the S/D columns they join (site edges), horizontal met1 and landings
        # still on the y tracks (the P&R router's met1 direction); then "free" (any grid point)
        rt = Router(Grid([round(HALF * c, 3) for c in range(1, 2 * spec.sites)],
                         [round(0.17 * r, 3) for r in range(0, 33)]),
                    metals, sky130_cuts()[:2], bounds=Rect(0.085, -0.3, W - 0.085, T.HEIGHT + 0.3),
                    lanes={} if grid == "free" else
                    {1: ({j for j in range(33) if j % 2 == 1},
                         set(range(0, 2 * spec.sites - 1, 2 if grid == "tracks" else 1)),
                         {16: "VMID"})})   # the via stack onto the VMID track (y 2.72)
        # fixed shapes: rails, VMID track, S/D strips, pads
        rt.add_shape("li1", Rect(-1, -T.LI_RAIL_W / 2, W + 1, T.LI_RAIL_W / 2), "VSS")
        rt.add_shape("li1", Rect(-1, T.HEIGHT - T.LI_RAIL_W / 2, W + 1, T.HEIGHT + T.LI_RAIL_W / 2), "VDD")
        rt.add_shape("met1", Rect(-1, -T.RAIL_W / 2, W + 1, T.RAIL_W / 2), "VSS")
        rt.add_shape("met1", Rect(-1, T.HEIGHT - T.RAIL_W / 2, W + 1, T.HEIGHT + T.RAIL_W / 2), "VDD")
        if uses_vmid:
            rt.add_shape("met2", Rect(-1, T.VMID_Y - T.VMID_W / 2, W + 1, T.VMID_Y + T.VMID_W / 2), "VMID")
        # the power grid lands via stacks anywhere on the rails, with a met2 pad as wide as the
        # rail: cell met2 keeps its spacing to that pad (a net no terminal has: never drawn)
        for y in (0.0, T.HEIGHT):
            rt.add_shape("met2", Rect(-1, y - T.RAIL_W / 2, W + 1, y + T.RAIL_W / 2), PDN_PAD)
        for i in range(spec.sites):
            for y in (0.0, T.HEIGHT):
                rt.add_cut("mcon", rect_c(T.track_x(i), y, D.MCON, D.MCON), "VSS" if y == 0 else "VDD")
        for net, r in sd_terms + pad_terms + alt_terms:
            rt.add_shape("li1", r, net)
        keepouts.clear()
        # pin access: keep a met1 landing (PIN_KEEPOUT) free of other nets over one track point
        # of every pin's gate pad, so that a P&R router can drop an mcon and a via1 there (the
        # shape is a keep-out of the pin's own net: it is not drawn)
        for net, r in pad_terms + alt_terms:
            if net not in spec.pins or not pin_access:
                continue
            pts = list(T.track_points([(r.x0, r.y0, r.x1, r.y1)], spec.sites))
            if pts:
                cx, cy = (r.x0 + r.x1) / 2, (r.y0 + r.y1) / 2
                x, y = min(pts, key=lambda q: abs(q[0] - cx) + abs(q[1] - cy))
                k = rect_c(x, y, *PIN_KEEPOUT)
                if y > T.VMID_Y:
                    # above the VMID met2 line a via1 (met2 pad 0.32 tall) does not fit on the
                    # pin's own track: keep one track more free, for the via one track up
                    k = Rect(k.x0, k.y0, k.x1, snap(y + T.TRACK + 0.16))
                rt.add_shape("met1", k, net)
                keepouts.append(rt.shapes[-1])
        # every other gate pad keeps an mcon landing of its own net free over its centre until
        # its net is routed: in a row of channel pads a pad has no other way out
        if spec.allow_met2:
            for net, r in pad_terms:
                if net in spec.pins:
                    continue
                xs_ = [x for x in rt.grid.xs if r.x0 + 0.085 - 1e-9 <= x <= r.x1 - 0.085 + 1e-9]
                if xs_:
                    cx = (r.x0 + r.x1) / 2
                    x = min(xs_, key=lambda q: abs(q - cx))
                    rt.add_shape("met1", rect_c(x, (r.y0 + r.y1) / 2, D.MCON + 2 * rule("m1.5"),
                                                D.MCON + 2 * rule("m1.4")), net)
                    keepouts.append(rt.shapes[-1])
        # met2 (besides the VMID track) is the last resort inside a cell, and only in dense cells
        # that carry the VMID track anyway: met2 is the P&R router's vertical layer
        if not spec.allow_met2:
            for j, y in enumerate(rt.grid.ys):
                if abs(y - T.VMID_Y) > 1e-6 or not uses_vmid:
                    for i in range(len(rt.grid.xs)):
                        rt.block(2, i, j)
        return rt

    # the orderings: spec.attempts on each grid the cell allows (spec.met1_grids: every cell
    # has its met1 on the track grid but the few dense ones that declare a looser one)
    phases = [g for g in spec.met1_grids for _ in range(spec.attempts)]
    rt = fresh(grid=phases[0])
    xs, ys = rt.grid.xs, rt.grid.ys
    terms: dict[str, list[list[tuple[int, int, int]]]] = {}
    for net, r in sd_terms + pad_terms:
        nodes = rt.nodes_in(0, r)
        if not nodes:
            raise CellError(f"{spec.name}: terminal of {net} at {r} has no grid node")
        terms.setdefault(net, []).append(nodes)
    rail_nodes = {
        "VSS": [(0, i, 0) for i in range(len(xs))],
        "VDD": [(0, i, len(ys) - 1) for i in range(len(xs))],
        "VMID": [(2, i, 16) for i in range(len(xs))],
    }
    for net in RAIL_NETS:
        if net in terms:
            terms[net].append(rail_nodes[net])
    # pins: each pin net must own an li1 node on the track grid (odd column, odd row)
    pin_nodes: dict[str, list[tuple[int, int, int]]] = {}
    for p in spec.pins:
        if p not in terms:
            raise CellError(f"{spec.name}: pin {p} is on no device")
        cand = []
        for i, x in enumerate(xs):
            if (i + 1) % 2 == 1:  # xs[i] = 0.23 * (i + 1): odd columns are the x tracks
                for j in range(1, len(ys) - 1, 2):
                    cand.append((0, i, j))
        if p in spec.pin_at:
            c, r = spec.pin_at[p]
            cand = [(0, c - 1, r)]
        # a second contact on the track grid already gives the pin its track point
        if any(n == p and set(rt.nodes_in(0, r)) & set(cand) for n, r in alt_terms):
            continue
        pin_nodes[p] = cand

    order = list(spec.route_order) + sorted(
        [n for n in terms if n not in spec.route_order],
        key=lambda n: (n not in RAIL_NETS, -len(terms[n])))
    # rip up and retry: a net that cannot be routed goes first on the next attempt
    # the first orderings keep the pins' access areas free; should none succeed, the last ones
    # route without them (the pins then rely on their other track points)
    for attempt, grid in enumerate(phases):
        failed = None
        extra: dict[str, list] = {}
        # pin stubs first: a pin net that owns no track-grid point gets a short li1 stub to one
        # from its nearest terminal before the supply straps fill the columns
        for net in [n for n in order if n in pin_nodes]:
            owned = {n for t in terms[net] for n in t}
            if owned & set(pin_nodes[net]):
                continue
            free = [n for n in pin_nodes[net] if rt._node_ok(0, n[1], n[2], net)]
            if not free:
                continue
            try:
                extra[net] = sorted(rt.route_net(net, [min(terms[net], key=len)], free))
            except RouteError:
                pass
        for net in order:
            try:
                if net in ("VSS", "VDD"):
                    # every source strip gets its own strap to its rail (no daisy chain through
                    # thin li1: extracted resistance in the source is lost drive)
                    rail, strips = terms[net][-1], terms[net][:-1]
                    done: set = set()
                    for t in sorted(strips, key=lambda t: min(n[1] for n in t)):
                        try:
                            done |= rt.route_net(net, [rail, t])
                        except RouteError:   # no straight way down: join the supply's tree
                            done |= rt.route_net(net, [sorted(set(rail) | done), t])
                else:
                    rt.route_net(net, terms[net] + ([extra[net]] if net in extra else []), pin_nodes.get(net))
            except RouteError as e:
                failed = (net, e)
                break
        if failed is None:
            break
        # the failed net goes first among the signal nets (the supplies always go first: their
        # straps are short and straight, and a signal would otherwise cut them off)
        order.remove(failed[0])
        nrail = sum(1 for n in order if n in RAIL_NETS) if failed[0] not in RAIL_NETS else 0
        order.insert(nrail, failed[0])
        if attempt + 1 < len(phases):
            nxt = (attempt + 1) % spec.attempts
            rt = fresh(pin_access=nxt <= spec.attempts - 5, grid=phases[attempt + 1])
    else:
        raise CellError(f"{spec.name}: {failed[1]} (after {attempt + 1} orderings)")
    # the pin-access keep-outs are not drawn: out of the way, so that a notch they hid (a wire
    # of the pin's net beside its landing) is seen and filled
    for k in keepouts:
        rt.remove_shape(k)
    bad = rt.fill_notches()
    if bad:
        raise CellError(f"{spec.name}: notch between shapes of {sorted(set(bad))} cannot be filled")
    rt.draw(cell)
    _fix_min_area(cell, rt)

    # -- pins ----------------------------------------------------------------------------------
    pin_shapes: dict[str, list[tuple[float, float, float, float]]] = {}
    pin_m1: dict[str, list[tuple[float, float, float, float]]] = {}
    li_by_net: dict[str, list[Rect]] = {}
    for s in rt.shapes:
        if s.layer == "li1":
            li_by_net.setdefault(s.net, []).append(s.rect)
    for p in spec.pins:
        rects = []
        for r in li_by_net.get(p, []):
            b = (snap(r.x0), snap(r.y0), snap(r.x1), snap(r.y1))
            if b not in rects:
                rects.append(b)
                cell.rect("li1", *b, purpose="pin")
        pin_shapes[p] = rects
        m1 = []
        for sh in rt.shapes:
            if sh.layer == "met1" and sh.net == p and not any(sh is k for k in keepouts):
                b = (snap(sh.rect.x0), snap(sh.rect.y0), snap(sh.rect.x1), snap(sh.rect.y1))
                if b not in m1:
                    m1.append(b)
                    cell.rect("met1", *b, purpose="pin")
        pin_m1[p] = m1
        # the label sits on a track-grid point inside the pin
        spot = next(T.track_points(rects, spec.sites), None)
        if spot is None:
            raise CellError(f"{spec.name}: pin {p} has no li1 on the track grid")
        cell.label("li1", p, *spot)
    obs: dict[str, list[tuple[float, float, float, float]]] = {}
    for s in rt.shapes:
        if s.layer == "met1" and s.net not in ("VSS", "VDD"):
            obs.setdefault("met1", []).append((snap(s.rect.x0), snap(s.rect.y0), snap(s.rect.x1), snap(s.rect.y1)))
    if spec.extra:
        spec.extra(cell, spec)
    return Built(cell, spec, pin_shapes, obs, devices, pin_m1, met1_grid=grid)


def _no_notch(a: Rect, b: Rect, fill: list[Rect], space: float = rule("poly.2")) -> bool:
    """Two shapes of one net either touch, keep ``space`` apart, or have the gap between them
    filled by one of the ``fill`` shapes (else the gap is a notch)."""
    d = a.dist(b)
    if d <= 1e-9 or d >= space - 1e-9:
        return True
    xo0, xo1 = max(a.x0, b.x0), min(a.x1, b.x1)
    yo0, yo1 = max(a.y0, b.y0), min(a.y1, b.y1)
    if xo1 > xo0:
        g = Rect(xo0, min(a.y1, b.y1), xo1, max(a.y0, b.y0))
    elif yo1 > yo0:
        g = Rect(min(a.x1, b.x1), yo0, max(a.x0, b.x0), yo1)
    else:
        return False
    return any(f.x0 <= g.x0 + 1e-9 and f.x1 >= g.x1 - 1e-9 and f.y0 <= g.y0 + 1e-9 and f.y1 >= g.y1 - 1e-9
               for f in fill)


def _bar(cell: Layout, run: list[tuple[Rect, Rect]]) -> Rect:
    """Join a run of gate pads of one net into one poly bar and one li1 bar; returns the li1."""
    if len(run) > 1:
        p0, p1 = run[0][0], run[-1][0]
        cell.rect("poly", snap(p0.x0), snap(min(p.y0 for p, _ in run)), snap(p1.x1), snap(max(p.y1 for p, _ in run)))
        l0, l1 = run[0][1], run[-1][1]
        cell.rect("li1", snap(l0.x0), snap(l0.y0), snap(l1.x1), snap(l0.y1))
    return Rect(run[0][1].x0, run[0][1].y0, run[-1][1].x1, run[0][1].y1)


def _lvt_cuts(spec: Spec) -> tuple:
    """x spans (and a y inside the band) where hvtp must give way to an LVT device: the gates
    plus hvtp.4 / lvtn.9 clearance."""
    cuts = []
    keep = T.LVT_KEEP
    W = spec.sites * T.SITE
    for ch in spec.chains:
        if (ch.kind or DEFAULT_KIND[ch.band]) != "pfet_lvt":
            continue
        l = ch.l or D.min_length("pfet_lvt")
        hc = _half_cols(l)
        g0 = ch.col * HALF + hc * HALF - l / 2
        g1 = ch.col * HALF + hc * HALF * (len(ch.items) - 2) + l / 2
        a, b = snap(g0 - keep), snap(g1 + keep)
        if a < rule("lvtn.9") / 2 or b > W - rule("lvtn.9") / 2:
            raise CellError(f"{spec.name}: LVT device closer than lvtn.9/2 to the cell edge")
        yb = T.LVT_HVTP_BANDS[0] if ch.band == "vmid" else T.LVT_HVTP_BANDS[1]
        ymid = (yb[0] + yb[1]) / 2
        cuts.append((a, b, ymid))
    return tuple(cuts)


def _fix_min_area(cell: Layout, rt: Router) -> None:
    """Grow islands of routed li1/met1 (via landings that touch nothing else of their net) up to
    the layer's minimum area (li.6, m1.6), in whichever direction stays legal."""
    for li, layer, amin in ((0, "li1", rule("li.6")), (1, "met1", rule("m1.6"))):
        mine = [s for s in rt.added if s.layer == layer]
        fixed = [s for s in rt.shapes if s.layer == layer and not any(s is m for m in mine)]
        groups: list[list] = []
        for s in mine:
            hit = [g for g in groups if any(s.net == o.net and s.rect.touches(o.rect) for o in g)]
            merged = [s]
            for g in hit:
                merged += g
                groups.remove(g)
            groups.append(merged)
        for g in groups:
            if any(f.net == g[0].net and any(f.rect.touches(o.rect) for o in g) for f in fixed):
                continue
            x0 = min(o.rect.x0 for o in g); x1 = max(o.rect.x1 for o in g)
            y0 = min(o.rect.y0 for o in g); y1 = max(o.rect.y1 for o in g)
            if (x1 - x0) * (y1 - y0) >= amin + 1e-6:
                continue
            w, h = x1 - x0, y1 - y0
            grown = None
            # met1 grows along its y track (it stays on the track grid); li1 either way
            for horiz in ((True,) if layer == "met1" else (False, True)):
                if horiz:
                    need = snap(amin / h - w + 0.01)
                    cands = [Rect(x0, y0, x1 + need, y1), Rect(x0 - need, y0, x1, y1),
                             Rect(x0 - need / 2, y0, x1 + need / 2, y1)]
                else:
                    need = snap(amin / w - h + 0.01)
                    cands = [Rect(x0, y0, x1, y1 + need), Rect(x0, y0 - need, x1, y1),
                             Rect(x0, y0 - need / 2, x1, y1 + need / 2)]
                for r in cands:
                    r = Rect(snap(r.x0), snap(r.y0), snap(r.x1), snap(r.y1))
                    if rt._metal_ok(li, r, g[0].net):
                        grown = r
                        break
                if grown:
                    break
            if grown is None:
                raise CellError(f"{cell.name}: {layer} island of {g[0].net} below minimum area, no room to grow")
            cell.rect(layer, grown.x0, grown.y0, grown.x1, grown.y1)
            rt.add_shape(layer, grown, g[0].net)


def met1_off_grid(cell: Layout, grid: str = "tracks") -> list[tuple[float, float, float, float]]:
    """In-cell met1 (drawing, rails aside) that is not on the track grid ``grid`` (MET1_GRIDS):
    a horizontal wire or a landing must be centred on a y track and at most a via landing tall
    (0.26); a vertical wire 0.14 wide (m1.1) and centred on an x track ("jumpers": or on an S/D
    column). The via stack onto the VMID track (centred at its mid-height) is the one exception.
    Returns the offending boxes (um)."""
    if grid == "free":
        return []
    land = rule("via.1a") + 2 * rule("via.4a")            # 0.26: the tallest met1 landing
    ys = {round(T.track_y(k), 3) for k in range(T.TRACKS)}
    vmid = T.has_vmid_track(cell)
    bad = []
    for b in cell.boxes:
        if b.layer != "met1" or b.purpose != "drawing":
            continue
        x0, y0, x1, y1 = b.x0 / 1000, b.y0 / 1000, b.x1 / 1000, b.y1 / 1000
        if y1 <= T.RAIL_W / 2 + 1e-6 or y0 >= T.HEIGHT - T.RAIL_W / 2 - 1e-6:
            continue                                        # the rails
        cx, cy = round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3)
        if y1 - y0 <= land + 1e-6 and cy in ys:
            continue
        if vmid and abs(cy - T.VMID_Y) < 1e-6 and y1 - y0 <= 2 * T.VMID_W / 3 + 1e-6:
            continue                                        # the via stack onto the VMID track
        # a notch fill: narrower than a wire, it bridges two met1 shapes of its net on either
        # side (no track blocked that they do not block already)
        if x1 - x0 < rule("m1.1") - 1e-6 and _touch_sides(cell, b, "x"):
            continue
        if y1 - y0 < rule("m1.1") - 1e-6 and _touch_sides(cell, b, "y"):
            continue
        col = round(cx / HALF, 6)
        on_col = abs(col - round(col)) < 1e-6 and (round(col) % 2 == 1 or grid == "jumpers")
        if abs((x1 - x0) - rule("m1.1")) < 1e-6 and on_col:
            continue
        bad.append((x0, y0, x1, y1))
    return bad


def _touch_sides(cell: Layout, b, axis: str) -> bool:
    """Whether met1 boxes of the cell abut box b on both of its sides along ``axis``."""
    lo = hi = False
    for o in cell.boxes:
        if o is b or o.layer != "met1" or o.purpose != "drawing":
            continue
        if axis == "x" and o.y0 < b.y1 and b.y0 < o.y1:
            lo |= o.x0 < b.x0 <= o.x1
            hi |= o.x0 <= b.x1 < o.x1
        if axis == "y" and o.x0 < b.x1 and b.x0 < o.x1:
            lo |= o.y0 < b.y0 <= o.y1
            hi |= o.y0 <= b.y1 < o.y1
    return lo and hi
