"""Drawing on gdstk with the kit's layer names and a 5 nm grid.

Coordinates are micrometres in the API and snapped to the 0.005 um manufacturing grid; shapes
are kept as integer nanometre boxes until they are written, so that generation is exact and
byte-for-byte repeatable.
"""
from __future__ import annotations

import datetime
import os
import tempfile
from contextlib import ExitStack, contextmanager
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from . import pdk

GRID_NM = 5
FIXED_TIMESTAMP = datetime.datetime(2026, 1, 1, 0, 0, 0)


def nm(x: float) -> int:
    """um -> integer nm on the 5 nm grid (rounding half away from zero)."""
    v = round(x * 1000)
    if v % GRID_NM:
        raise ValueError(f"{x} um is off the {GRID_NM} nm grid")
    return v


def snap(x: float) -> float:
    """Round a length in um to the nearest 5 nm grid point."""
    return round(x * 1000 / GRID_NM) * GRID_NM / 1000


def snap_up(x: float) -> float:
    n = x * 1000 / GRID_NM
    i = int(n)
    if n - i > 1e-6:
        i += 1
    return i * GRID_NM / 1000


@dataclass(frozen=True)
class Box:
    layer: str          # kit layer name, "li1"
    purpose: str        # kit purpose name, "drawing"
    x0: int
    y0: int
    x1: int
    y1: int

    def um(self) -> tuple[float, float, float, float]:
        return (self.x0 / 1000, self.y0 / 1000, self.x1 / 1000, self.y1 / 1000)


@dataclass
class Label:
    layer: str
    purpose: str
    text: str
    x: int
    y: int


@dataclass
class Ref:
    cell: "Layout"
    x: int
    y: int
    mirror_x: bool = False   # mirror about the x axis (flipped row), applied before the shift


@dataclass
class Layout:
    """One cell's geometry: boxes on kit layers, labels and placed sub-cells."""
    name: str
    boxes: list[Box] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    refs: list[Ref] = field(default_factory=list)
    # the port order: labels of these nets are written first, in this order (GDS has no port
    # order; Magic numbers a cell's ports in the order it reads their labels)
    ports: tuple[str, ...] = ()

    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float, purpose: str = "drawing") -> Box:
        a, b, c, d = nm(x0), nm(y0), nm(x1), nm(y1)
        if c <= a or d <= b:
            raise ValueError(f"{self.name}: empty {layer} box ({x0},{y0})-({x1},{y1})")
        bx = Box(layer, purpose, a, b, c, d)
        self.boxes.append(bx)
        return bx

    def rect_c(self, layer: str, cx: float, cy: float, w: float, h: float, purpose: str = "drawing") -> Box:
        return self.rect(layer, cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2, purpose)

    def label(self, layer: str, text: str, x: float, y: float, purpose: str = "label") -> None:
        self.labels.append(Label(layer, purpose, text, nm(x), nm(y)))

    def place(self, cell: "Layout", x: float, y: float, mirror_x: bool = False) -> None:
        self.refs.append(Ref(cell, nm(x), nm(y), mirror_x))

    def on(self, layer: str, purpose: str = "drawing") -> list[Box]:
        return [b for b in self.boxes if b.layer == layer and b.purpose == purpose]

    # -- flattening (for views and checks that want the merged shapes) --------------------
    def flat_boxes(self) -> list[Box]:
        out = list(self.boxes)
        for r in self.refs:
            for b in r.cell.flat_boxes():
                y0, y1 = (-b.y1, -b.y0) if r.mirror_x else (b.y0, b.y1)
                out.append(Box(b.layer, b.purpose, b.x0 + r.x, y0 + r.y, b.x1 + r.x, y1 + r.y))
        return out

    # -- GDS --------------------------------------------------------------------------------
    def _gds_cells(self, lib: gdstk.Library, done: dict[str, gdstk.Cell]) -> gdstk.Cell:
        if self.name in done:
            return done[self.name]
        c = gdstk.Cell(self.name)
        done[self.name] = c
        for b in sorted(self.boxes, key=lambda b: (b.layer, b.purpose, b.x0, b.y0, b.x1, b.y1)):
            L, D = pdk.layer(b.layer, b.purpose)
            c.add(gdstk.rectangle((b.x0 / 1000, b.y0 / 1000), (b.x1 / 1000, b.y1 / 1000), layer=L, datatype=D))
        rank = {p: i for i, p in enumerate(self.ports)}
        for lb in sorted(self.labels, key=lambda lb: rank.get(lb.text, len(rank))):
            L, D = pdk.layer(lb.layer, lb.purpose)
            c.add(gdstk.Label(lb.text, (lb.x / 1000, lb.y / 1000), layer=L, texttype=D))
        for r in self.refs:
            sub = r.cell._gds_cells(lib, done)
            c.add(gdstk.Reference(sub, (r.x / 1000, r.y / 1000), x_reflection=r.mirror_x))
        lib.add(c)
        return c

    def library(self) -> gdstk.Library:
        lib = gdstk.Library("evtrit", unit=1e-6, precision=1e-9)
        self._gds_cells(lib, {})
        return lib

    def write_gds(self, path: str | Path) -> Path:
        path = Path(path)
        lib = self.library()
        with atomic_path(path) as tmp:
            lib.write_gds(str(tmp), timestamp=FIXED_TIMESTAMP)
        return path


# the conductors from poly up and the cuts between them: two boxes join when they touch or
# overlap and their layers are one conductor, or a cut and a conductor it lands on (diffusion is
# not a conductor here: it runs on under the gates, from source to drain)
JOINS = {("poly", "poly"), ("li1", "li1"), ("met1", "met1"), ("met2", "met2"), ("poly", "licon1"),
         ("licon1", "li1"), ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2")}


def touch(a, b) -> bool:
    """Two (x0, y0, x1, y1) boxes touch or overlap."""
    return a[0] <= b[2] + 1e-9 and b[0] <= a[2] + 1e-9 and a[1] <= b[3] + 1e-9 and b[1] <= a[3] + 1e-9


class Pieces:
    """Items joined into connected pieces (union-find): find(i) names i's piece by one item."""

    def __init__(self, n: int):
        self.parent = list(range(n))

    def find(self, a: int) -> int:
        while self.parent[a] != a:
            self.parent[a] = self.parent[self.parent[a]]
            a = self.parent[a]
        return a

    def join(self, a: int, b: int) -> None:
        self.parent[self.find(a)] = self.find(b)


def joined(boxes: list[tuple[str, tuple]]) -> list[int]:
    """The connected piece of each (layer, box): the index of one box of the piece it is in,
    joined through the layers of JOINS."""
    pieces = Pieces(len(boxes))
    for i, (la, ra) in enumerate(boxes):
        for j in range(i):
            lb, rb = boxes[j]
            if ((la, lb) in JOINS or (lb, la) in JOINS) and touch(ra, rb):
                pieces.join(i, j)
    return [pieces.find(i) for i in range(len(boxes))]


class atomic_path:
    """Context manager yielding a temporary path beside ``path``; renamed onto it on success."""

    def __init__(self, path: str | Path):
        self.path = Path(path)
        self.tmp: Path | None = None

    def __enter__(self) -> Path:
        self.path.parent.mkdir(parents=True, exist_ok=True)
        fd, name = tempfile.mkstemp(prefix="." + self.path.name + ".", dir=self.path.parent)
        os.close(fd)
        self.tmp = Path(name)
        return self.tmp

    def __exit__(self, et, ev, tb) -> bool:
        assert self.tmp is not None
        if et is None:
            os.chmod(self.tmp, 0o644)
            os.replace(self.tmp, self.path)
        else:
            self.tmp.unlink(missing_ok=True)
        return False


@contextmanager
def atomic_paths(*paths: str | Path):
    """Temporary paths beside each of ``paths``, all renamed onto them only when the block
    succeeds; on an error every temporary file is removed and the old files stay."""
    with ExitStack() as stack:
        yield [stack.enter_context(atomic_path(p)) for p in paths]


def write_text(path: str | Path, text: str) -> Path:
    """Write a text file atomically (temporary file, then rename)."""
    path = Path(path)
    with atomic_path(path) as tmp:
        tmp.write_text(text)
    return path


def write_texts(files: dict[Path, str]) -> list[Path]:
    """Write several text files as one: every one to a temporary file, renamed only when all are
    written."""
    with atomic_paths(*files) as tmps:
        for tmp, text in zip(tmps, files.values()):
            tmp.write_text(text)
    return list(files)
