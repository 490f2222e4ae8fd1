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


def _is_rail(r) -> bool:
    return abs(r[3] - r[1] - T.RAIL_W) < 1e-6


def check_against_gds(lef_text: str, gds_path, layer_map=None) -> list[str]:
    """Every LEF pin shape must be exactly a drawn pin shape (kit pin purpose) of the cell's GDS
    carrying that pin's label, and every drawn signal pin shape must be in the LEF."""
    import gdstk
    from .. import pdk
    lib = gdstk.read_gds(str(gds_path))
    cellmap = {c.name: c for c in lib.cells}
    problems = []
    for macro_name, pins in parse_pins(lef_text).items():
        cell = cellmap.get(macro_name)
        if cell is None:
            problems.append(f"{macro_name}: no such cell in {gds_path}")
            continue
        for pin, rects in pins.items():
            for (layer, *r) in rects:
                L, D = pdk.layer(layer, "pin")
                drawn = {tuple(round(v, 3) for v in (*p.bounding_box()[0], *p.bounding_box()[1]))
                         for p in cell.polygons if p.layer == L and p.datatype == D}
                if tuple(r) not in drawn:
                    problems.append(f"{macro_name}/{pin}: LEF rect {layer} {r} is not a drawn pin shape")
        for layer in ("li1", "met1"):
            lp = pdk.layer(layer, "pin")
            drawn = {tuple(round(v, 3) for v in (*p.bounding_box()[0], *p.bounding_box()[1]))
                     for p in cell.polygons if (p.layer, p.datatype) == lp}
            in_lef = {tuple(r[1:]) for pn, rs in pins.items() for r in rs if r[0] == layer}
            if layer == "met1":   # the rails are VDD/VSS pins on met1 too
                drawn = {r for r in drawn if r in in_lef or not _is_rail(r)}
            for r in sorted(drawn - in_lef):
                problems.append(f"{macro_name}: drawn {layer} pin shape {r} missing from the LEF")
    return problems

