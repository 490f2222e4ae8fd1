"""Damaged copies of good cells, written by the project to prove that each checker catches
the damage it exists for. Each function returns (damaged Layout, what must catch it)."""
from __future__ import annotations

import copy

from evtrit import cells
from evtrit.geom import Box, Layout


def _clone(name: str, suffix: str) -> Layout:
    b = cells.get(name).build()
    lay = copy.deepcopy(b.cell)
    lay.name = name  # same top cell name: the checkers see "the cell", only damaged
    return lay


def _label_box(lay: Layout, layer: str, text: str) -> Box:
    lb = next(l for l in lay.labels if l.layer == layer and l.text == text)
    return next(b for b in lay.boxes if b.layer == layer and b.purpose == "drawing"
                and b.x0 <= lb.x <= b.x1 and b.y0 <= lb.y <= b.y1)


def li_spacing_cut(name: str = "inv_x1", gap_nm: int = 100) -> Layout:
    """Stretch the li1 under the input pin's label towards its nearest li1 neighbour (of another
    shape, facing it across a clear gap to the right, left, top or bottom) until the gap is
    gap_nm (li.3 asks for 170 nm)."""
    lay = _clone(name, "li3")
    a = _label_box(lay, "li1", "A")
    li = [b for b in lay.boxes if b.layer == "li1" and b.purpose == "drawing" and b is not a]
    best = None   # (gap, side, neighbour)
    for b in li:
        xo = b.x0 < a.x1 and b.x1 > a.x0
        yo = b.y0 < a.y1 and b.y1 > a.y0
        for side, ok, gap in (("right", yo, b.x0 - a.x1), ("left", yo, a.x0 - b.x1),
                              ("top", xo, b.y0 - a.y1), ("bottom", xo, a.y0 - b.y1)):
            if ok and gap > gap_nm and (best is None or gap < best[0]):
                best = (gap, side, b)
    assert best, f"{name}: no li1 neighbour faces the A pin"
    _, side, b = best
    x0, y0, x1, y1 = a.x0, a.y0, a.x1, a.y1
    if side == "right":
        x1 = b.x0 - gap_nm
    elif side == "left":
        x0 = b.x1 + gap_nm
    elif side == "top":
        y1 = b.y0 - gap_nm
    else:
        y0 = b.y1 + gap_nm
    lay.boxes[lay.boxes.index(a)] = Box("li1", "drawing", x0, y0, x1, y1)
    return lay


def only_contact_removed(name: str = "inv_x1", net_label: str = "Y") -> Layout:
    """Remove every licon that joins the nFET drain to its li1 strip: the drain node is left
    without its only contact."""
    lay = _clone(name, "nolicon")
    import evtrit.template as T
    y_lo, y_hi = int(T.N_Y0 * 1000), int(T.N_Y1 * 1000)
    pin = [b for b in lay.boxes if b.layer == "li1" and b.purpose == "pin"]
    lb = next(l for l in lay.labels if l.layer == "li1" and l.text == net_label)
    # the li1 strips of the pin net that sit over n diffusion
    strips = [b for b in pin if b.y0 >= y_lo - 100 and b.y1 <= y_hi + 100 and (b.y1 - b.y0) > 300]
    assert strips, "no n-band strip on the output net"
    s = strips[0]
    lay.boxes = [b for b in lay.boxes if not (b.layer == "licon1" and b.x0 >= s.x0 and b.x1 <= s.x1
                                              and b.y0 >= s.y0 and b.y1 <= s.y1)]
    return lay


def vmid_well_merged(name: str = "inv_x1") -> Layout:
    """Merge the isolated VMID n-well into the VDD n-well with a strip of n-well across the p
    band at the cell's right edge."""
    import evtrit.template as T
    lay = _clone(name, "wellmerge")
    w = max(b.x1 for b in lay.boxes if b.layer == "prBoundary")
    lay.boxes.append(Box("nwell", "drawing", w - 300, int(T.WELL_VMID_Y1 * 1000), w, int(T.WELL_VDD_Y0 * 1000)))
    return lay


def vmid_enable_swapped(pex: str) -> str:
    """sti_subrail's VMID transmission gate (XMTN: nfet, gate E; XMTP: pfet_01v8_lvt fingers,
    gate EB; all between Y and VMID) with its gate enable swapped with its complement, in the
    extracted netlist: the nFET's gate goes to the EB network and the pFETs' to the E network."""
    lines = pex.splitlines()
    tg: dict[str, list[int]] = {"n": [], "p": []}
    for k, ln in enumerate(lines):
        f = ln.split()
        if len(f) < 6 or not f[0].startswith("X"):
            continue
        if {f[1].split(".")[0], f[3].split(".")[0]} == {"Y", "VMID"}:
            kind = "n" if f[5].endswith("nfet_01v8") else "p" if f[5].endswith("pfet_01v8_lvt") else None
            if kind:
                tg[kind].append(k)
    assert tg["n"] and tg["p"], f"VMID transmission gate not found ({tg})"
    e = lines[tg["n"][0]].split()[2]          # a node of the E network
    eb = lines[tg["p"][0]].split()[2]         # a node of the EB network
    for kind, gate in (("n", eb), ("p", e)):
        for k in tg[kind]:
            f = lines[k].split()
            f[2] = gate
            lines[k] = " ".join(f)
    return "\n".join(lines) + "\n"


def inputs_swapped_cdl(cdl: str, a: str = "A", b: str = "EN") -> str:
    """A cell's schematic with two inputs swapped on every device (the .subckt line
    and the port order are kept): for an asymmetric cell (iso_clamplo: data A, enable EN) the
    circuit is a different one, and LVS must say so."""
    out = []
    for ln in cdl.splitlines():
        f = ln.split()
        if f and f[0].upper().startswith("X"):
            f = [f[0]] + [b if t == a else a if t == b else t for t in f[1:]]
            ln = " ".join(f)
        out.append(ln)
    return "\n".join(out) + "\n"


def ports_swapped_library(root, name: str = "iso_clamplo", a: str = "A", b: str = "EN"):
    """A copy of the library's schematics under ``root`` (point cells.HERE at it) in which cell
    ``name``'s .subckt line lists ports ``a`` and ``b`` swapped, its device lines unchanged."""
    import re
    import shutil
    src = cells.HERE / "cdl"
    shutil.copytree(src, root / "cdl")
    f = root / "cdl" / f"{name}.cdl"
    text = f.read_text()
    m = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    ports = [b if p == a else a if p == b else p for p in m.group(1).split()]
    f.write_text(text[:m.start(1)] + " ".join(ports) + text[m.end(1):])
    assert f.read_text() != (src / f"{name}.cdl").read_text()
    return root
