"""Structures from placed cells: rows, taps, fill, power straps, routing, netlist, LEF, GDS.

A structure is described by its instances (cell, pin -> net) and the order of instances in each
row. ``build()`` turns that into a layout:

* Rows of our cells' GDS placed as instances, abutting in pairs (the first row of a pair
  flipped, so the pair shares its VSS rail and faces the channels with its VDD edges, beside
  the cells' upper halves where most pins are); a routing channel of CHANNEL um between pairs and a
  MARGIN channel below the first and above the last row.
* Tap groups (tap_vdd, tap_vss, tap_vmid) at both ends of every row and at most every TAP_PITCH
  um inside it; every row padded to the structure width with decap and fill (a ring's rows with
  fill only: see designs).
* Power: met4 straps VDD / VSS / VMID over the tap groups at both row ends (on the kit's met4
  tracks), with via stacks onto every row's met1 rails; VMID as in the P&R flow: a met3 strap
  along the middle of every row (via3 to the met4 straps) and a via2 onto each cell that
  carries the VMID met2 track (template.vmid_strap).
* Signals: routed by our channel router (router.ChannelRouter) on met1..met4 on the kit's
  tracks; I/O pins on met3 at the left edge, supply pins on met4 at the top and bottom edges.

The LVS netlist is written from the description (never from the layout): a subcircuit of cell
instances in their cells' declared port order, with the schematic of every cell used.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from .. import cells, geom, template as T
from ..geom import Layout, snap
from ..router import ChannelRouter, Rect, RouteError, Shape, Terminal, rect_c, sky130_cuts
from ..rules import rule

H = T.HEIGHT
CHANNEL = 2.72          # routing channel between row pairs (4 met3 tracks)
MARGIN = 2.04           # routing channel below the first row and above the last (3 met3 tracks)
TAP_PITCH = 20.0        # um between tap groups (the abutment array's pitch)
TAP_GROUP = ("tap_vdd", "tap_vss", "tap_vmid")
TAP_W = 3 * 2 * T.SITE  # 2.76
STRAP_W = 0.48          # met4 power straps
SUPPLIES = cells.SUPPLIES
EDGE_KEEP = 0.2         # routes keep this far inside the outline (neighbours stay legal)
PAD_LOAD_PF = 10.0      # the pad-sized load every output buffer is specified for

# strap x offsets over a tap group (met4 tracks 0.46 + 0.92 k: the centres of the three taps)
STRAP_X = {"VDD": 0.46, "VSS": 1.38, "VMID": 2.30}


def port_order(ports) -> list[str]:
    """A structure's (or the macro's) port order: its signal ports sorted by name, then the
    supplies. Its netlist's .subckt line, its layout's labels and every instance of it follow it."""
    return sorted(p for p in ports if p not in SUPPLIES) + list(SUPPLIES)


class StructureError(ValueError):
    pass


@dataclass
class Inst:
    name: str
    cell: str
    conn: dict[str, str] = field(default_factory=dict)   # pin -> net


@dataclass
class Design:
    name: str
    kind: str
    insts: list[Inst]
    rows: list[list[str]]                 # instance names per row, left to right
    ports: dict[str, str]                 # I/O net -> "input" / "output"
    meta: dict = field(default_factory=dict)
    min_width: float = 0.0
    channel: float = CHANNEL              # routing channel between row pairs (multiple of 0.68)
    spread: int = 0                       # sites of fill after every instance (routing room)
    pad_decap: bool = True                # pad rows with decap where five sites fit (else fill only)

    def inst(self, name: str) -> Inst:
        for i in self.insts:
            if i.name == name:
                return i
        raise KeyError(name)

    def nets(self) -> dict[str, list[tuple[str, str]]]:
        out: dict[str, list[tuple[str, str]]] = {}
        for i in self.insts:
            for p, n in i.conn.items():
                out.setdefault(n, []).append((i.name, p))
        return out


@dataclass
class Placement:
    inst: Inst
    x: float
    y: float          # reference y (for a flipped row: the row's top edge)
    flip: bool
    row: int


@dataclass
class Built:
    design: Design
    layout: Layout
    width: float
    height: float
    places: list[Placement]
    pins: dict[str, tuple[str, tuple[float, float, float, float]]]   # net -> (layer, rect)
    routed: list[Shape]
    routed_cuts: list[Shape]
    power: list[Shape]
    power_cuts: list[Shape]
    router: ChannelRouter | None = None
    stats: dict = field(default_factory=dict)


# -- cells ---------------------------------------------------------------------------------------
_CACHE: dict[str, object] = {}


def master(name: str):
    """A cell's built layout (cellgen.Built), cached per process."""
    if name not in _CACHE:
        try:
            c = cells.get(name)
        except KeyError:
            raise StructureError(f"cell {name!r} is not in the library yet") from None
        try:
            _CACHE[name] = c.build()
        except Exception as e:  # a cell that does not build cannot go into a structure
            raise StructureError(f"cell {name} does not build: {e}") from None
    return _CACHE[name]


def require(name: str, what: str) -> None:
    """One clear line when a structure asks for a cell the library does not have (yet)."""
    try:
        cells.get(name)
    except KeyError:
        raise StructureError(f"{what}: cell {name!r} is not in the library yet "
                             f"(`evtrit list` shows the cells there are)") from None


def sites(name: str) -> int:
    return master(name).spec.sites


def width(name: str) -> float:
    return round(sites(name) * T.SITE, 3)


# -- placement -------------------------------------------------------------------------------------
def _fill_run(w_sites: int, decap: bool = True) -> list[str]:
    """Decap where five sites fit (``decap``), then fill_4 / fill_2 / fill_1."""
    out = []
    while decap and w_sites >= 5:
        out.append("decap")
        w_sites -= 5
    for f, n in (("fill_4", 4), ("fill_2", 2), ("fill_1", 1)):
        while w_sites >= n:
            out.append(f)
            w_sites -= n
    return out


def _row_cells(d: Design, names: list[str]) -> list[tuple[str, str | None]]:
    """(cell, instance name or None for taps/fill) for a row's content with tap groups inserted
    at most every TAP_PITCH um; no tap group at the ends (added by place())."""
    out: list[tuple[str, str | None]] = []
    run = 0.0
    gap = _fill_run(d.spread, d.pad_decap) if d.spread else []
    for k, n in enumerate(names):
        c = d.inst(n).cell
        w = width(c) + (d.spread * T.SITE if k < len(names) - 1 else 0)
        if run + w > TAP_PITCH - TAP_W and out:
            out += [(t, None) for t in TAP_GROUP]
            run = 0.0
        out.append((c, n))
        if k < len(names) - 1:
            out += [(f, None) for f in gap]
        run += w
    return out


def _y_rows(n_rows: int, channel: float = CHANNEL) -> list[tuple[float, bool]]:
    """(reference y, flipped) of every row."""
    out = []
    for r in range(n_rows):
        p, top = divmod(r, 2)
        y0 = MARGIN + p * (2 * H + channel)
        # a pair shares its VSS rail: the first row flipped (VDD at its bottom), the second
        # upright on top of it; the VDD edges face the channels, and the pins in the cells' upper
        # (VDD) halves, most of them, reach a channel on met2 without crossing a VMID track
        out.append((round(y0 + H, 3), False) if top else (round(y0 + H, 3), True))
    return out


def structure_height(n_rows: int, channel: float = CHANNEL) -> float:
    pairs = math.ceil(n_rows / 2)
    last = H if n_rows % 2 else 2 * H
    return round(2 * MARGIN + (pairs - 1) * (2 * H + channel) + last, 3)


def place(d: Design, min_width: float = 0.0) -> tuple[list[Placement], float, float]:
    contents = [_row_cells(d, r) for r in d.rows]
    inner = max(sum(width(c) for c, _ in row) for row in contents)
    w = max(inner + 2 * TAP_W, min_width, d.min_width)
    # whole sites, an even number of them (the right tap group then sits on met4 tracks)
    n = math.ceil(w / T.SITE - 1e-9)
    n += n % 2
    w = round(n * T.SITE, 3)
    places: list[Placement] = []
    k = 0
    for r, (row, (y, flip)) in enumerate(zip(contents, _y_rows(len(contents), d.channel))):
        used = sum(sites(c) for c, _ in row)
        remaining = round(w / T.SITE) - 6 * 2 - used     # 6 tap cells of 2 sites at the ends
        run = 0.0                                         # length since the last tap group
        for c, _ in reversed(row):
            if c in TAP_GROUP:
                break
            run += width(c)
        # padding: decap and fill in runs of at most TAP_PITCH - TAP_W, between tap groups
        filler: list[tuple[str, str | None]] = []
        while remaining > 0:
            room = max(0, int((TAP_PITCH - TAP_W - run) / T.SITE + 1e-9))
            if remaining <= room or remaining < 6 + 1 or room >= remaining - 6:
                take = remaining if remaining <= room or remaining < 7 else room
            else:
                take = room
            if take:
                filler += [(c, None) for c in _fill_run(take, d.pad_decap)]
                remaining -= take
                run += take * T.SITE
            if remaining > 0:
                if remaining >= 6 + 1:
                    filler += [(t, None) for t in TAP_GROUP]
                    remaining -= 6
                    run = 0.0
                else:
                    filler += [(c, None) for c in _fill_run(remaining, d.pad_decap)]
                    remaining = 0
        seq = [(t, None) for t in TAP_GROUP] + row + filler + [(t, None) for t in TAP_GROUP]
        x = 0.0
        for c, nm in seq:
            if nm is None:
                k += 1
                inst = Inst(f"{c}_{k}", c, {})
            else:
                inst = d.inst(nm)
            places.append(Placement(inst, round(x, 3), y, flip, r))
            x = round(x + width(c), 3)
        assert abs(x - w) < 1e-6, (x, w)
    return places, w, structure_height(len(d.rows), d.channel)


# -- geometry of placed cells ------------------------------------------------------------------------
def _xf(p: Placement, b) -> Rect:
    x0, y0, x1, y1 = b
    if p.flip:
        y0, y1 = -y1, -y0
    return Rect(round(p.x + x0, 4), round(p.y + y0, 4), round(p.x + x1, 4), round(p.y + y1, 4))


_NETS: dict[str, list[tuple[str, tuple, str]]] = {}


def cell_nets(name: str) -> list[tuple[str, tuple, str]]:
    """(layer, box, net) for every li1/mcon/met1/via/met2 box of a cell: a pin's name for
    everything joined to that pin's li1 through li1, mcon, met1, via and met2; VDD / VSS / VMID
    for the rails and the VMID track and what joins them; "" for the cell's inner nets."""
    if name in _NETS:
        return _NETS[name]
    b = master(name)
    w = b.spec.sites * T.SITE
    boxes = [(bx.layer, (bx.x0 / 1000, bx.y0 / 1000, bx.x1 / 1000, bx.y1 / 1000)) for bx in b.cell.boxes
             if bx.purpose == "drawing" and bx.layer in ("li1", "mcon", "met1", "via", "met2")]
    piece = geom.joined(boxes)
    label: dict[int, str] = {}
    pin_of = {tuple(round(v, 4) for v in r): pin for pin, rs in b.pin_shapes.items() for r in rs}
    for i, (layer, r) in enumerate(boxes):
        key = tuple(round(v, 4) for v in r)
        full = r[0] <= 1e-6 and r[2] >= w - 1e-6
        net = ""
        if layer == "li1" and key in pin_of:
            net = pin_of[key]
        elif full and layer in ("li1", "met1") and r[1] < 0 < r[3]:
            net = "VSS"
        elif full and layer in ("li1", "met1") and r[1] < H < r[3]:
            net = "VDD"
        elif full and layer == "met2" and r[1] < T.VMID_Y < r[3]:
            net = "VMID"
        if net:
            label[piece[i]] = net
    out = [(layer, r, label.get(piece[i], "")) for i, (layer, r) in enumerate(boxes)]
    _NETS[name] = out
    return out


def cell_shapes(p: Placement) -> tuple[list[Shape], list[Shape], dict[str, list[Rect]], dict[str, list[Rect]]]:
    """Fixed shapes of one placed cell for the router (li1/met1/met2 with their nets), its cuts,
    its pin li1 rects by pin, and the met1 the cell already joined to each pin."""
    b = master(p.inst.cell)
    pins = {pin: [_xf(p, r) for r in rs] for pin, rs in b.pin_shapes.items()}
    pins_m1 = {pin: [_xf(p, r) for layer, r, n in cell_nets(p.inst.cell) if layer == "met1" and n == pin]
               for pin in b.pin_shapes}
    own = f"~{p.inst.name}"
    shapes, cuts = [], []
    for layer, r, net in cell_nets(p.inst.cell):
        if net in SUPPLIES:
            n = net
        elif net:
            n = p.inst.conn.get(net, f"{own}.{net}")
        else:
            n = own
        (cuts if layer in ("mcon", "via") else shapes).append(Shape(layer, _xf(p, r), n))
    return shapes, cuts, pins, pins_m1


def met1_points(rects: list[Rect], ys: list[float]) -> list[tuple[str, float, float]]:
    """Points on met1 the cell already joined to a pin (a via can land there)."""
    pts = []
    for r in rects:
        for y in ys:
            if not (r.y0 - 1e-6 <= y <= r.y1 + 1e-6):
                continue
            xs = {round(k * 0.23, 3) for k in range(math.ceil(r.x0 / 0.23 - 1e-6), math.floor(r.x1 / 0.23 + 1e-6) + 1)}
            xs.add(snap((r.x0 + r.x1) / 2))
            pts += [("met1", x, y) for x in sorted(xs)]
    return sorted(set(pts))


def access_points(rects: list[Rect], ys: list[float]) -> tuple[list[tuple[str, float, float]], set[float]]:
    """li1 points where an mcon (0.17 square) fits inside a pin's li1: on the 0.23 um column
    lattice, plus the two ends of each rect where the lattice misses them. Returns the points and
    the off-lattice x values they need."""
    m = rule("ct.1") / 2
    pts, extra = [], set()
    for r in rects:
        for y in ys:
            if not (r.y0 + m - 1e-6 <= y <= r.y1 - m + 1e-6):
                continue
            lo, hi = r.x0 + m, r.x1 - m
            if hi < lo - 1e-6:
                continue
            k0, k1 = math.ceil(lo / 0.23 - 1e-6), math.floor(hi / 0.23 + 1e-6)
            xs = {round(k * 0.23, 3) for k in range(k0, k1 + 1)}
            for x in (snap(lo), snap(hi), snap((lo + hi) / 2)):
                if all(abs(x - q) > 0.05 for q in xs):
                    xs.add(x)
                    extra.add(x)
            pts += [("li1", x, y) for x in sorted(xs)]
    return sorted(set(pts)), extra


def _mcon_ok(idx, x: float, y: float, net: str) -> bool:
    """An mcon at (x, y) with a met1 pad (either orientation) clear of other nets."""
    from ..router import _Index  # noqa: F401
    ct = rule("ct.1")
    cut = rect_c(x, y, ct, ct)
    for o in idx.near("mcon", cut, rule("ct.2")):
        if not (o.net == net and o.rect.overlaps(cut)) and o.rect.dist(cut) < rule("ct.2") - 1e-9:
            return False
    for pw, ph in ((ct + 2 * rule("m1.5"), ct + 2 * rule("m1.4")), (ct + 2 * rule("m1.4"), ct + 2 * rule("m1.5"))):
        pad = rect_c(x, y, pw, ph)
        if all(o.net == net or o.rect.dist(pad) >= rule("m1.2") - 1e-9 for o in idx.near("met1", pad, rule("m1.2"))):
            return True
    return False


def _via1_ok(idx, x: float, y: float, net: str) -> bool:
    """A via (met1 to met2) fits at (x, y): on a met2 track, pads clear of other nets."""
    if abs((x - 0.23) / 0.46 - round((x - 0.23) / 0.46)) > 1e-6:
        return False
    v = rule("via.1a")
    m1 = rect_c(x, y, v + 2 * rule("via.5a"), v + 2 * rule("via.4a"))
    if any(o.net != net and o.rect.dist(m1) < rule("m1.2") - 1e-9 for o in idx.near("met1", m1, rule("m1.2"))):
        return False
    for w, h in ((v + 2 * rule("m2.4"), v + 2 * rule("m2.5")), (v + 2 * rule("m2.5"), v + 2 * rule("m2.4"))):
        m2 = rect_c(x, y, w, h)
        if all(o.net == net or o.rect.dist(m2) >= rule("m2.2") - 1e-9 for o in idx.near("met2", m2, rule("m2.2"))):
            return True
    return False


def escape(idx, rects: list[Rect], net: str, ys: list[float]) -> tuple[Rect, tuple[float, float]] | None:
    """A pin whose li1 leaves no room for an mcon (the cell's met1 crowds it) gets a short li1
    extension along a track, out of the crowd: the shortest legal one, and its access point."""
    lw, sp, m = rule("li.1"), rule("li.3"), rule("ct.1") / 2
    best = None
    for r in rects:
        for y in ys:
            if not (r.y0 + lw / 2 - 1e-6 <= y <= r.y1 - lw / 2 + 1e-6):
                continue
            for dirn in (1, -1):
                edge = r.x1 if dirn > 0 else r.x0
                for k in range(1, 40):
                    L = round(0.03 * k, 3)
                    x0, x1 = (edge - 2 * m, edge + L) if dirn > 0 else (edge - L, edge + 2 * m)
                    ext = Rect(snap(x0), snap(y - lw / 2), snap(x1), snap(y + lw / 2))
                    if any(o.net != net and o.rect.dist(ext) < sp - 1e-9 for o in idx.near("li1", ext, sp)):
                        break
                    c = snap(edge + dirn * (L - m))
                    if _mcon_ok(idx, c, y, net):
                        if best is None or L < best[0]:
                            best = (L, ext, (c, y))
                        break
    return None if best is None else (best[1], best[2])


# -- power ---------------------------------------------------------------------------------------------
def _via_stack(net: str, x: float, y: float, layers: tuple[str, ...]) -> tuple[list[Shape], list[Shape]]:
    """Stacked vias at (x, y) through the given cut layers, with landing pads grown to their
    layer's minimum area."""
    cs = {c.name: c for c in sky130_cuts()}
    shapes, cuts = [], []
    pads: dict[str, list[tuple[float, float]]] = {}
    for cl in layers:
        c = cs[cl]
        cuts.append(Shape(cl, rect_c(x, y, c.size, c.size), net))
        lo = ("li1", "met1", "met2", "met3")[c.lower]
        hi = ("li1", "met1", "met2", "met3", "met4")[c.lower + 1]
        pads.setdefault(lo, []).append(c.pad_lo)
        pads.setdefault(hi, []).append(c.pad_hi)
    amin = {"met1": rule("m1.6"), "met2": rule("m2.6"), "met3": rule("m3.6"), "met4": rule("m4.4a")}
    for layer, ps in pads.items():
        w = max(p[0] for p in ps)
        h = max(p[1] for p in ps)
        if w * h < amin.get(layer, 0):
            w = snap(max(w, amin[layer] / h + 0.02))   # grow along x (met1 / met3 direction)
        shapes.append(Shape(layer, rect_c(x, y, snap(w), snap(h)), net))
    return shapes, cuts


def power(places: list[Placement], w: float, h: float) -> tuple[list[Shape], list[Shape]]:
    """met4 straps over the tap groups at both row ends, with via stacks to every rail; VMID as
    in the P&R flow: a met3 strap along the middle of every row between the two VMID straps
    (via3 to each), and a via2 from it onto every cell that carries the VMID met2 track."""
    shapes: list[Shape] = []
    cuts: list[Shape] = []
    rows = sorted({(p.row, p.y, p.flip) for p in places})
    v2 = rule("via2.1a")
    for (r, y, flip) in rows:
        ybot = y - H if flip else y
        ym = round(ybot + T.VMID_Y, 3)
        a, b = STRAP_X["VMID"], round(w - TAP_W + STRAP_X["VMID"], 3)
        shapes.append(Shape("met3", Rect(a - 0.19, round(ym - T.VMID_STRAP_W / 2, 3), b + 0.19,
                                         round(ym + T.VMID_STRAP_W / 2, 3)), "VMID"))
        for p in places:
            if p.row == r and cells.has_vmid_pin(p.inst.cell):
                for x in T.vmid_via_xs(p.x, round(p.x + width(p.inst.cell), 3)):
                    cuts.append(Shape("via2", rect_c(x, ym, v2, v2), "VMID"))
    for side, x0, inward in (("L", 0.0, 1), ("R", round(w - TAP_W, 3), -1)):
        for net in SUPPLIES:
            x = round(x0 + STRAP_X[net], 3)
            shapes.append(Shape("met4", Rect(x - STRAP_W / 2, 0.0, x + STRAP_W / 2, h), net))
        rails = set()
        for (r, y, flip) in rows:
            ybot = y - H if flip else y
            vss = y if flip else ybot
            vdd = ybot if flip else ybot + H
            rails.add(("VSS", round(vss, 3)))
            rails.add(("VDD", round(vdd, 3)))
            s, c = _via_stack("VMID", round(x0 + STRAP_X["VMID"], 3), round(ybot + T.VMID_Y, 3), ("via3",))
            shapes += s
            cuts += c
        for net, y in sorted(rails):
            s, c = _via_stack(net, round(x0 + STRAP_X[net], 3), y, ("via", "via2", "via3"))
            shapes += s
            cuts += c
    return shapes, cuts


# -- build -----------------------------------------------------------------------------------------------
def build(d: Design, min_width: float = 0.0, route: bool = True) -> Built:
    for i in d.insts:
        require(i.cell, d.name)
    places, w, h = place(d, min_width)
    lay = Layout(d.name, ports=tuple(port_order(d.ports)))
    fixed: list[Shape] = []
    fcuts: list[Shape] = []
    pin_rects: dict[tuple[str, str], list[Rect]] = {}
    pin_m1: dict[tuple[str, str], list[Rect]] = {}
    for p in places:
        lay.place(master(p.inst.cell).cell, p.x, p.y, mirror_x=p.flip)
        s, c, pins, pins_m1 = cell_shapes(p)
        fixed += s
        fcuts += c
        for pin, rs in pins.items():
            pin_rects[(p.inst.name, pin)] = rs
            pin_m1[(p.inst.name, pin)] = pins_m1.get(pin, [])
    pw, pc = power(places, w, h)
    fixed += pw
    fcuts += pc
    bounds = Rect(EDGE_KEEP, EDGE_KEEP, round(w - EDGE_KEEP, 3), round(h - EDGE_KEEP, 3))
    ys = [round(0.17 + 0.34 * k, 3) for k in range(int(h / 0.34) + 1)]
    from ..router import _Index
    idx = _Index(fixed + fcuts)
    terms: dict[str, list[Terminal]] = {}
    extra: set[float] = set()
    escapes: list[Shape] = []
    for net, users in d.nets().items():
        if net in SUPPLIES:
            raise StructureError(f"{d.name}: supplies reach cells by abutment, not as pin nets ({users})")
        for (iname, pin) in users:
            rs = pin_rects.get((iname, pin))
            if not rs:
                raise StructureError(f"{d.name}: {iname} has no pin {pin}")
            pts, _ = access_points(rs, ys)
            m1 = met1_points(pin_m1.get((iname, pin), []), ys)
            if m1:
                pts = pts + m1
            else:
                # reserve one way onto the pin now (an mcon and its met1 pad, drawn and owned by
                # the net), so that no other route can take the last way onto it: the point where
                # a via can also go straight up, else any point with room for the mcon, else a
                # short li1 escape out of the cell's met1
                ok = [(x, y) for (_, x, y) in pts if _mcon_ok(idx, x, y, net)]
                ext = None
                if ok:
                    cxr = sum((r.x0 + r.x1) / 2 for r in rs) / len(rs)
                    cx, cy = min(ok, key=lambda q: (not _via1_ok(idx, q[0], q[1], net), abs(q[0] - cxr)))
                else:
                    e = escape(idx, rs, net, ys)
                    if e is None:
                        raise StructureError(f"{d.name}: pin {iname}/{pin} has no room for a contact "
                                             f"(its li1 is crowded by the cell's met1, and no li1 escape fits)")
                    ext, (cx, cy) = e
                ct = rule("ct.1")
                cut = Shape("mcon", rect_c(cx, cy, ct, ct), net)
                pad = None
                for pwh in ((ct + 2 * rule("m1.5"), ct + 2 * rule("m1.4")), (ct + 2 * rule("m1.4"), ct + 2 * rule("m1.5"))):
                    r = rect_c(cx, cy, *pwh)
                    if all(o.net == net or o.rect.dist(r) >= rule("m1.2") - 1e-9 for o in idx.near("met1", r, rule("m1.2"))):
                        pad = Shape("met1", r, net)
                        break
                new = ([Shape("li1", ext, net)] if ext else []) + [cut, pad]
                escapes += new
                for sh in new:
                    (fcuts if sh.layer == "mcon" else fixed).append(sh)
                    idx.add(sh)
                pts = [("met1", cx, cy)]
            extra |= {x for (_, x, _) in pts}
            terms.setdefault(net, []).append(Terminal(net, pts, f"{iname}/{pin}"))
    for net in d.ports:
        if net not in terms:
            raise StructureError(f"{d.name}: port {net} is on no instance")
    cr = ChannelRouter(bounds, fixed, fcuts, sorted(extra))
    x_io = 0.46
    io_ys = [y for y in (round(0.34 + 0.68 * k, 3) for k in range(int(h / 0.68) + 1))
             if EDGE_KEEP + 0.5 < y < h - EDGE_KEEP - 0.5]
    for net, ts in terms.items():
        io = [("met3", x_io, y) for y in io_ys] if net in d.ports else None
        cr.add_net(net, ts, io)
    routed, rcuts, pins = [], [], {}
    if route:
        rt = cr.route()
        routed, rcuts = list(rt.added), list(rt.added_cuts)
        # each I/O net: the met3 node it reached at x_io, then a stub to the left edge
        for net in d.ports:
            y_io = next((y for y in io_ys if any(
                sh.net == net and sh.layer == "met3" and sh.rect.x0 <= x_io + 1e-6 <= sh.rect.x1
                and sh.rect.y0 <= y <= sh.rect.y1 for sh in routed)), None)
            if y_io is None:
                raise RouteError(f"{d.name}: port {net} did not reach the left edge")
            r = Rect(0.0, y_io - 0.15, x_io + 0.15, y_io + 0.15)
            routed.append(Shape("met3", r, net))
            pins[net] = ("met3", (r.x0, r.y0, r.x1, r.y1))
    for s in pw + routed + escapes:
        r = s.rect
        lay.rect(s.layer, snap(r.x0), snap(r.y0), snap(r.x1), snap(r.y1))
    for s in pc + rcuts:
        r = s.rect
        lay.rect(s.layer, snap(r.x0), snap(r.y0), snap(r.x1), snap(r.y1))
    # every routed net is named by a label on one of its wires (no pin shape: not a port), so
    # that the extracted netlists name it as the description does (benches probe these nodes)
    named = set(pins)
    for sh in routed:
        if sh.net in named or sh.layer not in ("met1", "met2", "met3", "met4"):
            continue
        r = sh.rect
        lay.label(sh.layer, sh.net, snap((r.x0 + r.x1) / 2), snap((r.y0 + r.y1) / 2))
        named.add(sh.net)
    # supply pins: the straps, whole length
    for s in pw:
        if s.layer == "met4" and s.rect.y0 <= 1e-6 and s.rect.y1 >= h - 1e-6:
            pins.setdefault(s.net, ("met4", (s.rect.x0, s.rect.y0, s.rect.x1, s.rect.y1)))
    for net, (layer, r) in sorted(pins.items()):
        lay.rect(layer, *map(snap, r), purpose="pin")
        lay.label(layer, net, snap((r[0] + r[2]) / 2), snap((r[1] + r[3]) / 2))
    lay.rect("prBoundary", 0, 0, w, h, purpose="boundary")
    return Built(d, lay, w, h, places, pins, routed, rcuts, pw, pc, cr if route else None,
                 {"instances": len(places), "nets": len(terms), "routed_shapes": len(routed)})


# -- netlist (from the description) ------------------------------------------------------------------
def leaf_cdl(names: set[str]) -> str:
    out = []
    for n in sorted(names):
        out.append(cells.get(n).cdl.read_text().strip() + "\n")
    return "\n".join(out)


def subckt(b: Built, name: str | None = None) -> str:
    """The structure as a subcircuit of cell instances: ports = I/O nets + supplies."""
    d = b.design
    name = name or d.name
    ports = port_order(d.ports)
    lines = [f"* {name}: {d.kind} structure, written from its description (not from the layout)",
             f".subckt {name} {' '.join(ports)}"]
    for p in b.places:
        nets = []
        for pin in cells.get(p.inst.cell).ports:
            if pin in SUPPLIES:
                nets.append(pin)
            else:
                nets.append(p.inst.conn.get(pin, f"nc_{p.inst.name}_{pin}"))
        lines.append(f"X{p.inst.name} {' '.join(nets)} {p.inst.cell}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def netlist(b: Built) -> str:
    used = {p.inst.cell for p in b.places}
    return leaf_cdl(used) + "\n" + subckt(b)


# -- LEF ------------------------------------------------------------------------------------------------
def lef_macro(name: str, w: float, h: float, pins: dict, directions: dict, obs: list[Shape]) -> str:
    f = lambda v: f"{v:.3f}"  # noqa: E731
    L = [f"MACRO {name}", "  CLASS BLOCK ;", f"  FOREIGN {name} ;", "  ORIGIN 0.000 0.000 ;",
         f"  SIZE {f(w)} BY {f(h)} ;"]
    for net, (layer, r) in sorted(pins.items()):
        use = "GROUND" if net.endswith("VSS") else ("POWER" if net.endswith(("VDD", "VMID")) else "SIGNAL")
        dirn = "INOUT" if use != "SIGNAL" else directions.get(net, "inout").upper()
        L += [f"  PIN {net}", f"    DIRECTION {dirn} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            L.append("    SHAPE ABUTMENT ;")
        L += ["    PORT", f"      LAYER {layer} ;", f"        RECT {' '.join(f(v) for v in r)} ;", "    END",
              f"  END {net}"]
    L += ["  OBS"]
    for layer in ("li1", "met1", "met2"):
        L += [f"    LAYER {layer} ;", f"      RECT 0.000 0.000 {f(w)} {f(h)} ;"]
    pinr = {(layer, tuple(round(v, 3) for v in r)) for layer, r in pins.values()}
    for layer in ("met3", "met4"):
        rs = sorted({tuple(round(v, 3) for v in (s.rect.x0, s.rect.y0, s.rect.x1, s.rect.y1))
                     for s in obs if s.layer == layer})
        rs = [r for r in rs if (layer, r) not in pinr]
        if rs:
            L.append(f"    LAYER {layer} ;")
            L += [f"      RECT {' '.join(f(v) for v in r)} ;" for r in rs]
    L += ["  END", f"END {name}"]
    return "\n".join(L) + "\n"


def lef(b: Built) -> str:
    from ..views import lef as celllef
    return (celllef.header() + "\n" + lef_macro(b.design.name, b.width, b.height, b.pins, b.design.ports,
                                                b.routed + b.power) + "\nEND LIBRARY\n")


def write(b: Built, outdir: Path) -> dict[str, Path]:
    """GDS, netlist (CDL), LEF of a built structure into outdir/NAME.*: each written to a
    temporary file beside it, all three renamed only when all are written."""
    from ..geom import atomic_paths
    outdir = Path(outdir)
    n = b.design.name
    files = {"gds": outdir / f"{n}.gds", "cdl": outdir / f"{n}.cdl", "lef": outdir / f"{n}.lef"}
    cdl_text, lef_text = netlist(b), lef(b)
    with atomic_paths(*files.values()) as (gds, cdl, lef_file):
        b.layout.write_gds(gds)
        cdl.write_text(cdl_text)
        lef_file.write_text(lef_text)
    return files
