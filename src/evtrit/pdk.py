"""The kit: the files evtrit reads under $PDK_ROOT/$PDK, the check that they are all there
(require, the first step of every command that reads the kit) and the layer map, read at run time
from the kit's own files.

Layer and purpose numbers are never retyped here: they come from the kit's KLayout layer
properties file (libs.tech/klayout/tech/sky130A.lyp), whose entries read
``<name>li1.drawing - 67/20</name>``.
"""
from __future__ import annotations

import functools
import hashlib
import os
import re
import sys
import tempfile
from pathlib import Path


class PdkError(RuntimeError):
    """The kit is not there, or not whole: one line naming what is missing."""


KIT = "sky130A"   # the one kit evtrit draws, verifies and characterizes for

# every file of the kit that evtrit reads, under libs.tech/ and libs.ref/ of $PDK_ROOT/$PDK
MAGICRC = "magic/sky130A.magicrc"
MAGIC_TECH = "magic/sky130A.tech"
KLAYOUT_LYP = "klayout/tech/sky130A.lyp"
KLAYOUT_MAP = "klayout/tech/sky130A.map"
KLAYOUT_DRC = "klayout/drc/sky130A_mr.drc"
NETGEN_SETUP = "netgen/sky130A_setup.tcl"
SPICE_LIB = "combined/sky130.lib.spice"
RCX_RULES = "openlane/rules.openrcx.sky130A.nom.calibre"
KIT_LIB = "sky130_fd_sc_hd"
TECH_LEF = f"{KIT_LIB}/techlef/{KIT_LIB}__nom.tlef"
KIT_GDS = f"{KIT_LIB}/gds/{KIT_LIB}.gds"
KIT_LEF = f"{KIT_LIB}/lef/{KIT_LIB}.lef"
TECH_FILES = (MAGICRC, MAGIC_TECH, KLAYOUT_LYP, KLAYOUT_MAP, KLAYOUT_DRC, NETGEN_SETUP, SPICE_LIB, RCX_RULES)
REF_FILES = (TECH_LEF, KIT_GDS, KIT_LEF)


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise PdkError(f"the kit root is not set: PDK_ROOT must name the folder that holds {KIT}")
    return Path(root)


def pdk_name() -> str:
    return os.environ.get("PDK", KIT)


def require() -> Path:
    """The kit's folder, after one check that it is the kit and that every file evtrit reads is
    in it; otherwise PdkError naming the first thing missing. Every command that reads the kit
    calls this before it writes anything, so a wrong or missing kit costs one line and no file."""
    root = pdk_root()
    if not root.is_dir():
        raise PdkError(f"the kit root PDK_ROOT={root} is not a folder")
    name = pdk_name()
    if not name:
        raise PdkError(f"PDK is set but empty: unset it or set it to {KIT}")
    kit = root / name
    if not kit.is_dir():
        raise PdkError(f"no kit {name} under the kit root {root} (PDK={name}, PDK_ROOT={root})")
    if name != KIT:
        raise PdkError(f"the kit {name} under {root} is not {KIT}, the one kit evtrit is drawn for (PDK={name})")
    missing = [f"libs.tech/{f}" for f in TECH_FILES if not (kit / "libs.tech" / f).is_file()]
    missing += [f"libs.ref/{f}" for f in REF_FILES if not (kit / "libs.ref" / f).is_file()]
    if missing:
        more = f" and {len(missing) - 1} more file(s) evtrit reads" if len(missing) > 1 else ""
        raise PdkError(f"the kit {name} under {root} has no {missing[0]}{more}")
    return kit


def refused(prog: str) -> int:
    """0 when the kit is there; otherwise the one line of why on stderr and 2, the exit code of
    bad input (an entry point's first step: ``if (rc := pdk.refused("xor")): return rc``)."""
    try:
        require()
    except PdkError as e:
        print(f"{prog}: error: {e}", file=sys.stderr)
        return 2
    return 0


def tech_dir() -> Path:
    d = pdk_root() / pdk_name() / "libs.tech"
    if not d.is_dir():
        raise PdkError(f"kit tech folder not found: {d}")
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
