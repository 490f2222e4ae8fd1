"""LEF 5.8: our SITE and one MACRO per cell. Pin shapes are exactly the drawn li1 pin geometry;
everything else on li1/met1/met2 becomes OBS. VDD/VSS (met1 rails) and VMID (the met2 track of
the cells that use VMID) are power/ground pins shaped by abutment."""
from __future__ import annotations

from .. import template as T
from ..cellgen import Built

LAYERS = ("li1", "mcon", "met1", "via", "met2")


def _f(x: float) -> str:
    return f"{x:.3f}"


def site() -> str:
    return (f"SITE {T.SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {_f(T.SITE)} BY {_f(T.HEIGHT)} ;\nEND {T.SITE_NAME}\n")


def header() -> str:
    return 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'


def _rects(boxes) -> list[tuple[float, float, float, float]]:
    out = sorted({(b.x0 / 1000, b.y0 / 1000, b.x1 / 1000, b.y1 / 1000) for b in boxes})
    return out


CLASSES = {"taps": "CORE WELLTAP", "fill": "CORE SPACER"}
TIE_CLASSES = {"tiehi": "CORE TIEHIGH", "tielo": "CORE TIELOW"}


def lef_class(c) -> str:
    if c.name == "decap":
        return "CORE SPACER"
    return TIE_CLASSES.get(c.name) or CLASSES.get(c.family, "CORE")


def macro(b: Built, pins: dict[str, str], cls: str = "CORE") -> str:
    cell = b.cell
    name = cell.name
    w = b.spec.sites * T.SITE
    lines = [f"MACRO {name}", f"  CLASS {cls} ;", f"  FOREIGN {name} ;", "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {_f(w)} BY {_f(T.HEIGHT)} ;", "  SYMMETRY X Y ;", f"  SITE {T.SITE_NAME} ;"]
    pin_rects: dict[str, list] = {}
    pin_m1 = {p: {tuple(round(v, 3) for v in r) for r in rs} for p, rs in b.pin_m1.items()}
    own_m1 = {r for rs in pin_m1.values() for r in rs}
    for p in sorted(pins):
        rects = sorted({tuple(round(v, 3) for v in r) for r in b.pin_shapes.get(p, [])})
        if not rects:
            raise ValueError(f"{name}: pin {p} has no drawn shape")
        pin_rects[p] = rects
        lines += [f"  PIN {p}", f"    DIRECTION {pins[p].upper()} ;", "    USE SIGNAL ;", "    PORT",
                  "      LAYER li1 ;"]
        lines += [f"        RECT {_f(r[0])} {_f(r[1])} {_f(r[2])} {_f(r[3])} ;" for r in rects]
        m1 = sorted(pin_m1.get(p, ()))
        if m1:
            lines.append("      LAYER met1 ;")
            lines += [f"        RECT {_f(r[0])} {_f(r[1])} {_f(r[2])} {_f(r[3])} ;" for r in m1]
        lines += ["    END", f"  END {p}"]
    power = {"VDD": ("met1", "POWER"), "VSS": ("met1", "GROUND"), "VMID": ("met2", "POWER")}
    pg_rects = set()
    for p, (layer, use) in power.items():
        rects = _rects(x for x in cell.boxes if x.layer == layer and x.purpose == "pin"
                       and _label_in(cell, layer, p, x))
        if not rects and p == "VMID":
            continue    # a cell without VMID devices carries no VMID track
        pg_rects |= {(layer, r) for r in rects}
        lines += [f"  PIN {p}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    SHAPE ABUTMENT ;", "    PORT",
                  f"      LAYER {layer} ;"]
        lines += [f"        RECT {_f(r[0])} {_f(r[1])} {_f(r[2])} {_f(r[3])} ;" for r in rects]
        lines += ["    END", f"  END {p}"]
    obs = []
    for layer in LAYERS:
        signal = {r for rs in pin_rects.values() for r in rs} if layer == "li1" else set()
        rects = [r for r in _rects(x for x in cell.boxes if x.layer == layer and x.purpose == "drawing")
                 if r not in signal and (layer, r) not in pg_rects
                 and not (layer == "met1" and r in own_m1)]
        if rects:
            obs.append(f"    LAYER {layer} ;")
            obs += [f"      RECT {_f(r[0])} {_f(r[1])} {_f(r[2])} {_f(r[3])} ;" for r in rects]
    if obs:
        lines += ["  OBS"] + obs + ["  END"]
    lines.append(f"END {name}")
    return "\n".join(lines) + "\n"


def _label_in(cell, layer, net, box) -> bool:
    for lb in cell.labels:
        if lb.layer == layer and lb.text == net and box.x0 <= lb.x <= box.x1 and box.y0 <= lb.y <= box.y1:
            return True
    return False


def library(macros: list[str]) -> str:
    return header() + "\n" + site() + "\n" + "\n".join(macros) + "\nEND LIBRARY\n"


def library_lef(names: list[str] | None = None) -> str:
    """The library LEF: our SITE and every cell's MACRO, in library order."""
    from .. import cells
    defs = [cells.get(n) for n in names] if names else cells.all_cells()
    return library([macro(c.build(), c.pins, lef_class(c)) for c in defs])


def parse_pins(text: str) -> dict[str, dict[str, set]]:
    """MACRO -> PIN -> {(layer, x0, y0, x1, y1)} from a LEF text (the shapes of each pin)."""
    import re
    out: dict[str, dict[str, set]] = {}
    macro = pin = layer = None
    for line in text.splitlines():
        t = line.split()
        if not t:
            continue
        if t[0] == "MACRO":
            macro = t[1]
            out[macro] = {}
        elif t[0] == "PIN" and macro:
            pin = t[1]
            out[macro][pin] = set()
        elif t[0] == "END" and len(t) > 1 and t[1] == pin:
            pin = None
        elif t[0] == "LAYER":
            layer = t[1]
        elif t[0] == "RECT" and pin and macro:
            out[macro][pin].add((layer, *[round(float(v), 3) for v in t[1:5]]))
    return out


def _gds_pins(cell) -> tuple[dict[tuple, set], list[str]]:
    """{(layer, x0, y0, x1, y1): labels} for every drawn pin shape (kit pin purpose) on li1, met1
    and met2 of a GDS cell: the texts of the labels on the conductor the shape is part of
    (joined from poly up to met2, geom.JOINS; a label on a li1, met1 or met2 label, pin or
    drawing purpose marks the conductor under it). The problems: shapes that are not rectangles."""
    from .. import geom, pdk
    kind = {pdk.layer(layer, purpose): (layer, purpose)
            for layer in ("poly", "licon1") + LAYERS for purpose in ("drawing", "pin")}
    boxes, pin_of, problems = [], [], []
    for p in cell.polygons:
        k = kind.get((p.layer, p.datatype))
        if k is None:
            continue
        (x0, y0), (x1, y1) = p.bounding_box()
        r = tuple(round(v, 3) for v in (x0, y0, x1, y1))
        if abs(p.area() - (x1 - x0) * (y1 - y0)) > 1e-6:
            problems.append(f"{cell.name}: {k[0]} {k[1]} shape at {r[:2]} is not a rectangle (read as rectangles)")
        boxes.append((k[0], r))
        pin_of.append(k[1] == "pin")
    piece = geom.joined(boxes)
    names: dict[int, set] = {}
    text = {pdk.layer(layer, purpose): layer for layer in ("li1", "met1", "met2")
            for purpose in ("label", "pin", "drawing")}
    for lb in cell.labels:
        layer = text.get((lb.layer, lb.texttype))
        x, y = lb.origin
        for i, (bl, r) in enumerate(boxes):
            if bl == layer and r[0] - 1e-9 <= x <= r[2] + 1e-9 and r[1] - 1e-9 <= y <= r[3] + 1e-9:
                names.setdefault(piece[i], set()).add(lb.text)
    pins = {(bl, *r): names.get(piece[i], set()) for i, (bl, r) in enumerate(boxes)
            if pin_of[i] and bl in ("li1", "met1", "met2")}
    return pins, problems


def check_against_gds(lef_text: str, gds_path) -> list[str]:
    """Every LEF pin shape must be exactly a drawn pin shape (kit pin purpose) of the cell's GDS
    whose conductor carries that pin's label and no other, and every drawn pin shape on li1,
    met1 and met2 must be in the LEF. The GDS labels are the truth: LVS and the Verilog model
    name the pins by them."""
    import gdstk
    lib = gdstk.read_gds(str(gds_path))
    cellmap = {c.name: c for c in lib.cells}
    problems = []
    for macro_name, pins in parse_pins(lef_text).items():
        cell = cellmap.get(macro_name)
        if cell is None:
            problems.append(f"{macro_name}: no such cell in {gds_path}")
            continue
        drawn, bad = _gds_pins(cell)
        problems += bad
        for pin, rects in sorted(pins.items()):
            if not rects:
                problems.append(f"{macro_name}/{pin}: no shape in the LEF")
            off: dict[tuple, list] = {}
            for shape in sorted(rects):
                if shape not in drawn:
                    problems.append(f"{macro_name}/{pin}: LEF rect {shape[0]} {list(shape[1:])} "
                                    "is not a drawn pin shape")
                elif drawn[shape] != {pin}:
                    off.setdefault(tuple(sorted(drawn[shape])), []).append(shape)
            for labels, shapes in off.items():
                on = f"labelled {', '.join(labels)}" if labels else "that carry no label"
                problems.append(f"{macro_name}/{pin}: {len(shapes)} LEF rect(s) lie on drawn pin shapes {on} "
                                f"(first {shapes[0][0]} {list(shapes[0][1:])})")
        in_lef = {shape for rects in pins.values() for shape in rects}
        for shape in sorted(set(drawn) - in_lef):
            problems.append(f"{macro_name}: drawn {shape[0]} pin shape {list(shape[1:])} "
                            f"({', '.join(sorted(drawn[shape])) or 'no label'}) missing from the LEF")
    return problems
