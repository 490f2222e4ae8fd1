"""The kit: paths under $PDK_ROOT and the layer map, read at run time from the kit's own files.

Layer and purpose numbers are never retyped here: they come from the kit's KLayout layer
properties file (libs.tech/klayout/tech/sky130A.lyp), whose entries read
``<name>li1.drawing - 67/20</name>``.
"""
from __future__ import annotations

import functools
import hashlib
import os
import re
import tempfile
from pathlib import Path


class PdkError(RuntimeError):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PdkError("PDK_ROOT is not set (expected the open_pdks install holding sky130A)")
    return Path(root)


def pdk_name() -> str:
    return os.environ.get("PDK", "sky130A")


def tech_dir() -> Path:
    d = pdk_root() / pdk_name() / "libs.tech"
    if not d.is_dir():
        raise PdkError(f"kit tech directory not found: {d}")
    return d


def tech_file(rel: str) -> Path:
    p = tech_dir() / rel
    if not p.exists():
        raise PdkError(f"kit file not found: {p}")
    return p


def ref_file(rel: str) -> Path:
    p = pdk_root() / pdk_name() / "libs.ref" / rel
    if not p.exists():
        raise PdkError(f"kit file not found: {p}")
    return p


MAGICRC = "magic/sky130A.magicrc"
MAGIC_TECH = "magic/sky130A.tech"
KLAYOUT_LYP = "klayout/tech/sky130A.lyp"
KLAYOUT_DRC = "klayout/drc/sky130A_mr.drc"
NETGEN_SETUP = "netgen/sky130A_setup.tcl"
SPICE_LIB = "combined/sky130.lib.spice"


@functools.lru_cache(maxsize=None)
def spice_models(section: str) -> Path:
    """The models of one section (tt, ss, ...) of the kit's combined library, as our benches
    load them: the section's own ``.param`` lines and its continuous models (``continuous/``:
    FETs, BJTs, diodes, resistors, capacitors), included where they lie, without the legacy
    discrete models the section also includes (``corners/``, ``rescap/``: RF devices, vpp
    capacitors, SONOS and SRAM cells), which no cell of ours or of the compared kit cells uses
    and which take about 8 s of ngspice's 8.4 s to load the section. A device of those would
    stop ngspice ("unknown subckt"). Measured: the same printed values with either, for every
    cell's DC operating points and transient runs at tt and ss. The small file that says this
    is written once per section to the system's temporary directory (outside the repository)."""
    lib = tech_file(SPICE_LIB)
    text = lib.read_text()
    m = re.search(rf"(?ms)^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\s+{re.escape(section)}\s*$", text)
    if not m:
        raise PdkError(f"no section {section!r} in {lib}")
    out = [f"* {pdk_name()} models, section {section} of {lib}: its parameters and continuous models"]
    for ln in m.group(1).splitlines():
        f = ln.split()
        if f and f[0].lower() == ".param":
            out.append(ln.strip())
        elif f and f[0].lower() == ".include" and f[1].strip('"').startswith("continuous/"):
            inc = lib.parent / f[1].strip('"')
            if not inc.exists():
                raise PdkError(f"kit file not found: {inc}")
            out.append(f".include {inc}")
    body = "\n".join(out) + "\n"
    d = Path(tempfile.gettempdir()) / "evtrit-models"
    d.mkdir(parents=True, exist_ok=True)
    dest = d / f"{pdk_name()}-{section}-{hashlib.sha256(body.encode()).hexdigest()[:12]}.spice"
    if not dest.exists() or dest.read_text() != body:
        tmp = d / f".{dest.name}.{os.getpid()}"
        tmp.write_text(body)
        os.replace(tmp, dest)
    return dest

_LYP_ENTRY = re.compile(r"<name>\s*([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)\s*-\s*(\d+)/(\d+)\s*</name>")


@functools.lru_cache(maxsize=None)
def layer_map() -> dict[tuple[str, str], tuple[int, int]]:
    """(layer, purpose) -> (GDS layer, GDS datatype), e.g. ('li1', 'drawing') -> (67, 20)."""
    text = tech_file(KLAYOUT_LYP).read_text()
    out: dict[tuple[str, str], tuple[int, int]] = {}
    for name, purpose, layer, dtype in _LYP_ENTRY.findall(text):
        out.setdefault((name, purpose), (int(layer), int(dtype)))
    if not out:
        raise PdkError(f"no layer entries parsed from {tech_file(KLAYOUT_LYP)}")
    return out


def layer(name: str, purpose: str = "drawing") -> tuple[int, int]:
    """GDS (layer, datatype) of a kit layer named as the kit names it, e.g. layer('areaid', 'standardc')."""
    try:
        return layer_map()[(name, purpose)]
    except KeyError:
        raise PdkError(f"layer {name}.{purpose} is not in the kit's layer map") from None
