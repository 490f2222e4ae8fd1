"""Design documents: docs/<name>.md, written by `evtrit docs` (also `make docs`) from docs/src/<name>.md.

A source is Markdown in which every figure is a placeholder, filled when the command runs from
the project's sources (rule table, row template, schematics, bench constants, corner table) and
its committed results (lib/ from `evtrit library` and `evtrit liberty`, reports/sim/ from
`evtrit sim`, reports/sheet.csv from `evtrit sheet`):

    {{ expr }}             a Python expression over the names of ``namespace()``
    {{ devices CELL        the cell's device table from its schematic; each body line names a
    XMN1 role text         device and its role, and the lines must name every device of the
    }}                     schematic and no other

The landing check (tests/test_docs.py) renders every source again and fails when a document
differs from what this writes (a figure gone stale), when a source holds a figure outside a
placeholder (``literal_figures``), or when a document, README.md or a report names a folder
outside the repository or a repository file that does not exist (``bad_paths``).
"""
from __future__ import annotations

import csv
import glob
import json
import re
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
SOURCES = "docs/src"
PLACEHOLDER = re.compile(r"\{\{(.*?)\}\}", re.S)


class DocError(ValueError):
    """A source that cannot be rendered: one line naming the source, its line and the cause."""


# -- formatting -------------------------------------------------------------------------------
def n(x, k: int | None = None) -> str:
    """A figure as text: ``k`` decimals when given, else an integer as is and a float in its
    shortest form after rounding to 6 decimals (0.34, 5.44, 0.235)."""
    if k is not None:
        return f"{x:.{k}f}"
    if isinstance(x, int) or (isinstance(x, float) and x.is_integer() and abs(x) < 1e6):
        return str(int(x))
    return f"{round(x, 6):g}"


# -- the schematics ---------------------------------------------------------------------------
_MODELS = {"sky130_fd_pr__nfet_01v8": "nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt": "pfet_01v8_hvt",
           "sky130_fd_pr__pfet_01v8_lvt": "pfet_01v8_lvt"}


def devices(cell: str, root: Path = REPO) -> dict[str, dict]:
    """The devices of a cell's schematic (src/evtrit/cells/cdl/<cell>.cdl), in their order:
    name -> d, g, s, b, model, w, l, m."""
    out = {}
    for line in (root / "src/evtrit/cells/cdl" / f"{cell}.cdl").read_text().splitlines():
        f = line.split()
        if not f or not f[0].upper().startswith("X") or len(f) < 6:
            continue
        p = dict(x.split("=", 1) for x in f[6:] if "=" in x)
        out[f[0]] = {"d": f[1], "g": f[2], "s": f[3], "b": f[4], "model": _MODELS.get(f[5], f[5]),
                     "w": float(p["w"]), "l": float(p["l"]), "m": int(p.get("m", 1))}
    return out


def _body(dev: dict) -> str:
    return {"VSS": "p band (VSS)", "VDD": "VDD well", "VMID": "VMID well"}.get(dev["b"], dev["b"])


def device_table(cell: str, body: str, root: Path = REPO) -> str:
    devs = devices(cell, root)
    roles = {}
    for line in body.strip().splitlines():
        name, _, role = line.strip().partition(" ")
        if name in roles:
            raise DocError(f"devices {cell}: {name} named twice")
        roles[name] = role.strip()
    if set(roles) != set(devs):
        extra, missing = sorted(set(roles) - set(devs)), sorted(set(devs) - set(roles))
        raise DocError(f"devices {cell}: the roles must name the schematic's devices; "
                       f"not in the schematic: {extra or 'none'}; without a role: {missing or 'none'}")
    L = ["| device | model | body | D G S | W (um) x fingers / L (um) | role |", "|---|---|---|---|---|---|"]
    for name, d in devs.items():
        size = f"{n(d['w'])}" + (f" x {d['m']}" if d["m"] > 1 else "") + f" / {n(d['l'])}"
        L.append(f"| {name} | {d['model']} | {_body(d)} | {d['d']} {d['g']} {d['s']} | {size} | {roles[name]} |")
    return "\n".join(L)


TABLES = {"devices": device_table}


# -- committed views and results ----------------------------------------------------------------
class Figures:
    """The values a source may name, read from the repository at ``root``."""

    def __init__(self, root: Path = REPO):
        self.root = root
        self._sim: dict[str, dict] = {}
        self._lef: dict[str, float] | None = None
        self._lib: dict = {}

    # layout (lib/evtrit.lef, written by `evtrit library` and checked equal by the landing check)
    def _widths(self) -> dict[str, float]:
        if self._lef is None:
            from .block import lef_sizes
            self._lef = {c: w for c, (w, _) in lef_sizes((self.root / "lib/evtrit.lef").read_text()).items()}
        return self._lef

    def sites(self, cell: str) -> int:
        from . import template as T
        return round(self._widths()[cell] / T.SITE)

    def area(self, cell: str) -> str:
        from . import template as T
        return n(self._widths()[cell] * T.HEIGHT, 2)

    def count(self, cell: str) -> int:
        return len(devices(cell, self.root))

    def dev(self, cell: str, name: str) -> dict:
        return devices(cell, self.root)[name]

    # `evtrit sim` (reports/sim/<cell>.sim.json), corners "tt" / "ss"
    def sim(self, cell: str, corner: str) -> dict:
        from .verify.spice import corner as find
        if cell not in self._sim:
            self._sim[cell] = json.loads((self.root / "reports/sim" / f"{cell}.sim.json").read_text())
        return self._sim[cell][find(corner).name]["values"]

    def nm(self, cell: str, corner: str, state: str | None = None) -> str:
        """A state's noise margin in % of VDD (the least of the up and down sweeps), or the least."""
        fr = self.sim(cell, corner)["dc"]["nm_frac"]
        return n(100 * (fr[state] if state else min(fr.values())), 2)

    def s0(self, cell: str, corner: str) -> str:
        return n(self.sim(cell, corner)["state0_mV"], 2)

    def pw(self, cell: str, corner: str, state: str) -> str:
        """Static power in nW with the input in ``state`` (T, 0, 1), VDD and VMID."""
        return n(abs(self.sim(cell, corner)["power_W"][f"s{state}"]) * 1e9, 2)

    def tpd(self, cell: str, corner: str, arc: str) -> str:
        a = next(a for a in self.sim(cell, corner)["timing"]["arcs"] if a["in"] == arc)
        return n(a["tpd_ps"], 0)

    def _arc(self, cell: str, corner: str, pick) -> str:
        a = pick((a for a in self.sim(cell, corner)["timing"]["arcs"] if a["tpd_ps"] is not None),
                 key=lambda a: a["tpd_ps"])
        return f"{n(a['tpd_ps'], 0)} ps (input {a['in']})"

    def slowest(self, cell: str, corner: str) -> str:
        return self._arc(cell, corner, max)

    def fastest(self, cell: str, corner: str) -> str:
        return self._arc(cell, corner, min)

    def mid(self, cell: str, corner: str) -> str:
        return n(self.sim(cell, corner)["timing"]["midband_ps"], 1)

    def unity(self, cell: str, corner: str, sweep: str) -> str:
        """The unity-gain points of one DC sweep ("up" or "down"), in V."""
        return " / ".join(n(x, 3) for x in self.sim(cell, corner)["dc"]["sweeps"][sweep]["unity_gain_V"])

    def follow(self, cell: str, corner: str) -> str:
        """A pass structure's follow error (the greater of its sweeps) in mV."""
        return n(self.sim(cell, corner)["dc"]["max_follow_error_V"] * 1000, 2)

    def fingers(self, cell: str, band: str) -> int:
        """Gate fingers of a cell in one band: "n" (body VSS), "vdd" or "vmid" (the pFET wells)."""
        body = {"n": "VSS", "vdd": "VDD", "vmid": "VMID"}[band]
        return sum(d["m"] for d in devices(cell, self.root).values() if d["b"] == body)

    def size_table(self, *cells: str) -> str:
        """Devices, width, area and input capacitance (tt Liberty) of each cell."""
        from . import cells as C
        L = ["| cell | devices | width (sites) | area (um2) | input capacitance at tt (fF) |", "|---|---|---|---|---|"]
        for c in cells:
            ins = [p for p, d in C.get(c).pins.items() if d == "input"]
            caps = ", ".join(f"{p} {self.cap(c, p)}" for p in ins)
            L.append(f"| {c} | {self.count(c)} | {self.sites(c)} | {self.area(c)} | {caps} |")
        return "\n".join(L)

    def sim_table(self) -> str:
        """The ternary cells' summary at tt and ss (the same table as README.md's)."""
        from .report import committed_sims, sim_table
        return sim_table(committed_sims(self.root)).rstrip("\n")

    # the Liberty (lib/evtrit__<corner>.lib, read by the project's Liberty reader): a pin's
    # capacitance in fF
    def cap(self, cell: str, pin: str, corner: str = "tt") -> str:
        from .libcheck.reader import read
        from .verify.spice import corner as find
        name = find(corner).name
        if name not in self._lib:
            self._lib[name] = read((self.root / "lib" / f"evtrit__{name}.lib").read_text())
        return n(self._lib[name].cells[cell].pins[pin].capacitance * 1000, 2)

    # the bring-up sheet (reports/sheet.csv, `evtrit sheet`)
    def sheet(self, structure: str, quantity: str, corner: str) -> str:
        with open(self.root / "reports/sheet.csv", newline="") as f:
            for r in csv.DictReader(f):
                if r["structure"] == structure and r["quantity"] == quantity:
                    return r[corner]
        raise DocError(f"reports/sheet.csv has no {quantity!r} of {structure}")

    # the P&R flow's Tcl settings (flow/openroad/common.tcl)
    def tcl(self, path: str, name: str) -> str:
        m = re.search(rf"^\s*set\s+{name}\s+(\S+)", (self.root / path).read_text(), re.M)
        if not m:
            raise DocError(f"{path} sets no {name}")
        return m.group(1)


def namespace(root: Path = REPO) -> dict:
    from . import rules, template
    from .bench import levels, ternary
    from .verify.spice import corner
    fig = Figures(root)
    ns = {k: getattr(fig, k) for k in dir(fig) if not k.startswith("_")}
    ns.update(n=n, rule=rules.rule, t=template, levels=levels, bench=ternary, corner=corner)
    return ns


# -- rendering ------------------------------------------------------------------------------
def render(text: str, src: str = "<source>", root: Path = REPO) -> str:
    ns = namespace(root)

    def fill(m: re.Match) -> str:
        inner = m.group(1)
        line = text.count("\n", 0, m.start()) + 1
        try:
            if "\n" in inner.strip():
                head, _, body = inner.strip().partition("\n")
                name, *args = head.split()
                if name not in TABLES:
                    raise DocError(f"unknown table {name!r} (known: {', '.join(TABLES)})")
                return TABLES[name](*args, body, root=root)
            v = eval(inner.strip(), {"__builtins__": {"min": min, "max": max, "abs": abs, "round": round}}, ns)
            return v if isinstance(v, str) else n(v)
        except DocError as e:
            raise DocError(f"{src}:{line}: {e}") from None
        except Exception as e:   # a name or a result that is not there
            raise DocError(f"{src}:{line}: {{{{{inner.strip()[:60]}}}}}: {type(e).__name__}: {e}") from None

    note = (f"<!-- written by `evtrit docs` from {src}: edit that file, then run `evtrit docs` -->\n")
    return note + PLACEHOLDER.sub(fill, text)


def sources(root: Path = REPO) -> list[Path]:
    return sorted((root / SOURCES).glob("*.md"))


def target(src: Path, root: Path = REPO) -> Path:
    return root / "docs" / src.name


def rendered(root: Path = REPO) -> dict[Path, str]:
    return {target(s, root): render(s.read_text(), str(s.relative_to(root)), root) for s in sources(root)}


def _differs(name: str, have: str, want: str, why: str) -> list[str]:
    """One line naming the first line where ``have`` differs from ``want``, or none."""
    if have == want:
        return []
    a, b = have.splitlines(), want.splitlines()
    k = next((i for i, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))
    return [f"{name}:{k + 1}: {why} (has {a[k] if k < len(a) else '(end)'!r}, "
            f"would write {b[k] if k < len(b) else '(end)'!r})"]


def stale(root: Path = REPO) -> list[str]:
    """Each document that differs from what `evtrit docs` writes, with its first differing line."""
    return [line for path, text in rendered(root).items()
            for line in _differs(str(path.relative_to(root)), path.read_text() if path.exists() else "", text,
                                 "not what `evtrit docs` writes")]


# -- what a source or a document may not hold --------------------------------------------------
UNITS = (r"um2|um|nm|mm|mV|uV|V|ps|ns|us|ms|fF|pF|nW|uW|mW|pW|W|fJ|pJ|uA|nA|mA|A|%|MHz|GHz|kHz|kOhm|"
         r"Ohm|s|min|C|sites?|tracks?|fingers?|x")
# a number that is not part of a name (met1, nwell.2a, sky130A, x1) and is a figure: it has a
# decimal point, or a unit, or it is a transistor count (20T)
FIGURE = re.compile(rf"(?<![\w.^])[-+]?(?:\d+\.\d+(?![\w.])|\d+(?:\.\d+)?\s*(?:{UNITS})\b|\d+T\b)")


def literal_figures(text: str, src: str = "<source>") -> list[str]:
    """The figures a source writes as literals instead of placeholders, with their lines."""
    out = []
    blank = PLACEHOLDER.sub(lambda m: "\n" * m.group(0).count("\n"), text)
    for k, line in enumerate(blank.splitlines(), 1):
        for h in sorted({m.group(0).strip() for m in FIGURE.finditer(line)}):
            out.append(f"{src}:{k}: the figure {h!r} is written as a literal; make it a placeholder")
    return out


# an absolute path, a home folder or a way out of the repository
OUTSIDE = re.compile(r"(?:(?<=[\s`'\"(\[=])|^)(?:~/|\.\./|/(?:[A-Za-z_][\w.-]*)/)[\w./<>*-]*", re.M)
# a path into the repository
INSIDE = re.compile(r"(?<![\w/.$}-])(?:src|tests|docs|reports|lib|flow)/[\w./<>*{},-]*[\w*>}]")


def _expand(p: str) -> list[str]:
    m = re.search(r"\{([^{}]*)\}", p)
    if not m:
        return [re.sub(r"<[^<>]*>", "*", p)]
    return [x for alt in m.group(1).split(",") for x in _expand(p[:m.start()] + alt + p[m.end():])]


def bad_paths(text: str, src: str, root: Path = REPO) -> list[str]:
    """A folder outside the repository, or a repository path that matches no file."""
    out = []
    for k, line in enumerate(text.splitlines(), 1):
        for m in OUTSIDE.finditer(line):
            out.append(f"{src}:{k}: names {m.group(0)!r}, outside the repository")
        for m in INSIDE.finditer(line):
            path = m.group(0).split("::")[0]
            if not all(glob.glob(str(root / p)) for p in _expand(path)):
                out.append(f"{src}:{k}: names {path!r}, which is not in the repository")
    return out


def documents(root: Path = REPO) -> list[Path]:
    """Every document that names files: README.md, docs/ (sources too) and the reports."""
    return ([root / "README.md"] + sorted((root / "docs").rglob("*.md"))
            + sorted((root / "reports").rglob("*.md")))


def readme_stale(root: Path = REPO) -> list[str]:
    """README.md's blocks that come from committed reports, where they differ from the reports."""
    from . import report
    have = (root / "README.md").read_text()
    return _differs("README.md", have, report.splice_reports(have, root, report.committed_sims(root)),
                    "differs from the committed reports that `evtrit readme` splices in")


def problems(root: Path = REPO) -> list[str]:
    """Everything `evtrit docs --check` and the landing check report: literal figures in the
    sources, stale documents, README blocks behind the reports, and bad paths."""
    out = []
    for s in sources(root):
        out += literal_figures(s.read_text(), str(s.relative_to(root)))
    try:
        out += stale(root)
    except DocError as e:
        out.append(str(e))
    out += readme_stale(root)
    for d in documents(root):
        out += bad_paths(d.read_text(), str(d.relative_to(root)), root)
    return out


def write(root: Path = REPO) -> list[Path]:
    from .geom import write_texts
    return write_texts(rendered(root))
