"""What a cell's schematic (cdl/<cell>.cdl, a source file written from the circuit) says of its
pins: its ports (the .subckt line) and the levels each signal pin carries (the *.PINLEVELS line).

    *.PINLEVELS A=VSS,VMID Y=VSS,VDD

names, for every signal pin, the supplies of its levels from the lowest to the highest: two for a
binary pin (its 0 and its 1), three for a ternary pin (T, 0 and +1 at VSS, VMID and VDD). A level
shifter's sub-rail input is a binary pin on VSS,VMID or VMID,VDD. The line is a comment to netgen
and ngspice. The levels belong to the circuit as much as its devices do (a VSS..VMID input drives
devices sized to turn over at VMID), so the cell definition (CellDef.levels, from its
ternary_pins and pin_rails: what every bench and the characterizer drive) is held to them
(``problems``), and the independent Liberty checker reads its levels from here alone.
"""
from __future__ import annotations

import functools
import re
from pathlib import Path

SUPPLY_ORDER = ("VSS", "VMID", "VDD")
_LINE = re.compile(r"^\*\.PINLEVELS\b(.*)$", re.I)


class SchematicError(ValueError):
    """A schematic whose ports or pin levels cannot be read."""


def ports(path: Path) -> list[str]:
    """The ports of the schematic's (first) .subckt line, in order."""
    from ..verify.extract import subckts
    found = subckts(path)
    if not found:
        raise SchematicError(f"{Path(path).name}: no .subckt line")
    return next(iter(found.values()))


def parse_levels(text: str, where: str = "schematic") -> dict[str, tuple[str, ...]]:
    """Every pin of the *.PINLEVELS line(s) -> the supplies of its levels, lowest first."""
    out: dict[str, tuple[str, ...]] = {}
    for n, ln in enumerate(text.splitlines(), 1):
        m = _LINE.match(ln.strip())
        if not m:
            continue
        for item in m.group(1).split():
            pin, eq, lv = item.partition("=")
            sup = tuple(lv.split(",")) if lv else ()
            if not eq or not pin or not sup:
                raise SchematicError(f"{where}:{n}: {item!r} is not PIN=SUPPLY,SUPPLY[,SUPPLY]")
            bad = [s for s in sup if s not in SUPPLY_ORDER]
            if bad:
                raise SchematicError(f"{where}:{n}: pin {pin}: {','.join(bad)} is not a supply "
                                     f"({', '.join(SUPPLY_ORDER)})")
            if len(sup) not in (2, 3) or list(sup) != sorted(set(sup), key=SUPPLY_ORDER.index):
                raise SchematicError(f"{where}:{n}: pin {pin}: levels {','.join(sup)} are not two or three "
                                     "distinct supplies from the lowest to the highest")
            if pin in out:
                raise SchematicError(f"{where}:{n}: pin {pin} given levels twice")
            out[pin] = sup
    return out


@functools.lru_cache(maxsize=None)
def _read(path: str, stamp: tuple) -> tuple[tuple[str, tuple[str, ...]], ...]:
    p = Path(path)
    text = p.read_text()
    levels = parse_levels(text, p.name)
    signal = [q for q in ports(p) if q not in SUPPLY_ORDER]
    missing = [q for q in signal if q not in levels]
    extra = [q for q in levels if q not in signal]
    if missing or extra:
        raise SchematicError(f"{p.name}: *.PINLEVELS must give every signal port its levels"
                             + (f"; none for {' '.join(missing)}" if missing else "")
                             + (f"; {' '.join(extra)} is not a signal port" if extra else ""))
    return tuple((q, levels[q]) for q in signal)


def pin_levels(path: Path) -> dict[str, tuple[str, ...]]:
    """Every signal port of the schematic -> the supplies of its levels, lowest first (raises
    SchematicError when a signal port has none, or the line names a pin that is not a port)."""
    p = Path(path).resolve()
    st = p.stat()
    return dict(_read(str(p), (st.st_mtime_ns, st.st_size)))


def problems(c) -> list[str]:
    """Where a cell definition's pin levels (CellDef.levels) differ from its schematic's, one
    line per pin; also a schematic that cannot be read."""
    try:
        sch = pin_levels(c.cdl)
    except (SchematicError, OSError) as e:
        return [str(e)]
    out = []
    for pin in c.pins:
        mine = c.levels(pin)
        if pin not in sch:
            out.append(f"{c.name} {pin}: in the cell definition, not a signal port of the schematic")
        elif mine != sch[pin]:
            out.append(f"{c.name} {pin}: levels {','.join(mine)} in the cell definition, "
                       f"{','.join(sch[pin])} in the schematic")
    out += [f"{c.name} {pin}: a signal port of the schematic, not a pin of the cell definition"
            for pin in sch if pin not in c.pins]
    return out
