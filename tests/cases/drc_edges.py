"""Small synthetic layouts on the edge of three design rules, drawn with gdstk.

Three structures, each on li1/mcon/met1 only (no well, diffusion or implant, so no tap or
latch-up rule applies), each far from the others so that no rule reaches from one to another:

- ``li.3``: two li1 bars facing each other across a gap of the li1 spacing;
- ``m1.1``: one met1 bar as wide as the met1 width;
- ``m1.4``: one mcon on li1 under met1 that encloses it by the met1 enclosure of mcon on its
  left and right edges, and by more than the one-direction enclosure (``m1.5``) above and below.

Every value is read from the project's rule table and every layer number from the kit's layer
map; ``under`` names the structures drawn one grid step (5 nm) short of their rule.
"""
from __future__ import annotations

from pathlib import Path

import gdstk

from evtrit import pdk
from evtrit.rules import rule

STEP_NM = 5          # one step of the manufacturing grid
PITCH_NM = 6000      # structures sit 6 um apart: no rule of li1/mcon/met1 reaches that far
BAR_NM = 1000        # length of the bars, far above every minimum area at these widths

# rule name in the project's table -> which structure tests it
EDGE_RULES = ("li.3", "m1.1", "m1.4")


def nm(v_um: float) -> int:
    return round(v_um * 1000)


def _up(v_nm: float) -> int:
    """Round a length in nm up to the manufacturing grid."""
    return -(-int(v_nm * 1000) // (STEP_NM * 1000)) * STEP_NM


def _rect(cell: gdstk.Cell, layer: str, x0: int, y0: int, x1: int, y1: int) -> None:
    ly, dt = pdk.layer(layer, "drawing")
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=ly, datatype=dt))


def _li_spacing(cell: gdstk.Cell, ox: int, short: int) -> None:
    gap = nm(rule("li.3")) - short
    w = 3 * nm(rule("li.1"))
    _rect(cell, "li1", ox, 0, ox + w, BAR_NM)
    _rect(cell, "li1", ox + w + gap, 0, ox + 2 * w + gap, BAR_NM)


def _m1_width(cell: gdstk.Cell, ox: int, short: int) -> None:
    w = nm(rule("m1.1")) - short
    _rect(cell, "met1", ox, 0, ox + w, BAR_NM)


def _mcon_enclosure(cell: gdstk.Cell, ox: int, short: int) -> None:
    ct = nm(rule("ct.1"))
    side = nm(rule("m1.4"))
    m1w = ct + 2 * side
    # above and below: the one-direction enclosure, or more if the met1 area asks for it
    area_nm2 = rule("m1.6") * 1e6
    end = max(nm(rule("m1.5")), _up((area_nm2 / m1w - ct) / 2)) + 10 * STEP_NM
    cx0, cy0 = ox, 0
    _rect(cell, "mcon", cx0, cy0, cx0 + ct, cy0 + ct)
    # the left edge is the one cut short; the right keeps the rule
    _rect(cell, "met1", cx0 - side + short, cy0 - end, cx0 + ct + side, cy0 + ct + end)
    # li1 under the contact (the KLayout deck asks mcon to sit on li1), wide and large enough
    li = max(nm(rule("li.1")), 2 * ct)
    _rect(cell, "li1", cx0 + ct // 2 - li // 2, cy0 - end, cx0 + ct // 2 + li // 2, cy0 + ct + end)


_DRAW = {"li.3": _li_spacing, "m1.1": _m1_width, "m1.4": _mcon_enclosure}


def layout(name: str, present: tuple[str, ...], under: tuple[str, ...] = ()) -> gdstk.Library:
    """A library with one top cell ``name`` holding the structures of ``present`` (rule names of
    EDGE_RULES), those of ``under`` drawn one grid step short of their rule, the others at it."""
    assert set(under) <= set(present) <= set(EDGE_RULES), (present, under)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(name)
    for i, r in enumerate(EDGE_RULES):
        if r in present:
            _DRAW[r](cell, i * PITCH_NM, STEP_NM if r in under else 0)
    return lib


def write(path: Path, name: str, present: tuple[str, ...], under: tuple[str, ...] = ()) -> Path:
    layout(name, present, under).write_gds(str(path))
    return path
