"""Schematics on the edge of netgen's property tolerance, written from a cell's real schematic.

The tolerance is read from the kit's netgen setup (``property ... tolerance {w 0.01} {l 0.01}``
for the MOS devices); netgen compares a property pair a, b by their difference over their mean,
2|a - b| / (a + b), against it, and prints ``(delta=1.09%, cutoff=1%)`` for a pair outside.
"""
from __future__ import annotations

import re
from pathlib import Path

from evtrit import pdk

# CDL values are written to 0.01 nm: netgen reads them as doubles, so this is the value it compares
DIGITS = 5

_DEVICE = re.compile(r"^(X\S+)\s.*?\s(sky130_fd_pr__\S+)\s.*?\bw=([0-9.eE+-]+)", re.M | re.I)
_PROP_HEAD = re.compile(r"^(\S+):\S+ vs\. (\S+):\S+:\s*$")
_PROP_LINE = re.compile(r"^\s*(\w+) circuit1: (\S+)\s+circuit2: (\S+)\s+\(delta=([0-9.]+)%, cutoff=([0-9.]+)%\)")


def devices(cdl_text: str) -> dict[str, tuple[str, float]]:
    """Instance name -> (model, W in um) of every transistor of a CDL."""
    return {m.group(1): (m.group(2), float(m.group(3))) for m in _DEVICE.finditer(cdl_text)}


def instance_of(cdl_text: str, kind: str) -> str:
    """The one instance whose model is a ``kind`` ('nfet' or 'pfet') device."""
    found = [n for n, (model, _) in devices(cdl_text).items() if f"__{kind}_" in model]
    if len(found) != 1:
        raise ValueError(f"expected one {kind} in the schematic, found {found}")
    return found[0]


def with_w(cdl_text: str, widths: dict[str, float]) -> str:
    """The CDL with the W of the named instances replaced (rounded to DIGITS decimals)."""
    def sub(line: str) -> str:
        m = _DEVICE.match(line)
        if not m or m.group(1) not in widths:
            return line
        w = f"{round(widths[m.group(1)], DIGITS):.{DIGITS}f}".rstrip("0").rstrip(".")
        return line[:m.start(3)] + w + line[m.end(3):]
    out = "\n".join(sub(l) for l in cdl_text.split("\n"))
    assert all(devices(out)[n][1] == round(w, DIGITS) for n, w in widths.items()), out
    return out


def w_tolerance(model: str) -> float:
    """The relative W tolerance the kit's netgen setup gives ``model`` (both circuits alike)."""
    text = pdk.tech_file(pdk.NETGEN_SETUP).read_text()
    for block in text.split("set devices {}")[1:]:
        if re.search(rf"^\s*lappend devices {re.escape(model)}\s*$", block, re.M):
            tols = set(re.findall(r'tolerance\s[^\n]*\{w\s+([0-9.eE+-]+)\}', block))
            if len(tols) != 1:
                raise ValueError(f"{model}: W tolerances {tols} in the netgen setup")
            return float(tols.pop())
    raise ValueError(f"{model} is not in the kit's netgen setup")


def netgen_delta(a: float, b: float) -> float:
    """netgen's relative difference of a property pair."""
    return 2 * abs(a - b) / (a + b)


def property_errors(lvs_out: Path) -> list[tuple[str, str, float, float, float, float]]:
    """(model, property, layout value, schematic value, delta %, cutoff %) of every property
    mismatch netgen reported."""
    out, model = [], None
    for line in Path(lvs_out).read_text().splitlines():
        h = _PROP_HEAD.match(line)
        if h:
            model = h.group(2)
            continue
        p = _PROP_LINE.match(line)
        if p and model:
            out.append((model, p.group(1), float(p.group(2)), float(p.group(3)),
                        float(p.group(4)), float(p.group(5))))
    return out
