"""Liberty reader of the independent checker.

Parsing is done by the PyPI package ``liberty-parser`` (module ``liberty.parser``, a maintained
Liberty parser of the field; it reads one of our libraries in about 1 s, so no parser of our own
is needed). Comments are dropped by that parser, so the per-state leakage comment of a cell with
a ternary pin (``/* leakage per input state (nW): A=T 0.0085; A=0 5208.1; ... */``) is read from
the raw text by a regular expression.

Everything the comparison needs is turned into plain Python data here (``Library``, ``Cell``,
``Table``); nothing of the characterizer (evtrit.bench, evtrit.views.liberty) is imported.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

from liberty.parser import parse_liberty

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
STORAGE = ("ff", "latch", "ff_bank", "latch_bank", "statetable")


class LibertyError(ValueError):
    pass


def _s(v) -> str:
    return str(v).strip().strip('"')


def _floats(v) -> list[float]:
    if isinstance(v, (list, tuple)):
        v = ",".join(_s(x) for x in v)
    return [float(x) for x in _s(v).replace('"', "").split(",") if x.strip()]


def _interp1(xs: list[float], x: float) -> tuple[int, float]:
    """Segment index and fraction of x on the axis xs (linear extrapolation at the ends)."""
    if len(xs) == 1:
        return 0, 0.0
    i = 0
    while i < len(xs) - 2 and x > xs[i + 1]:
        i += 1
    return i, (x - xs[i]) / (xs[i + 1] - xs[i])


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float] | None
    values: list[list[float]]            # [i1][i2] (one row for a 1-D table)

    def at(self, x: float, y: float | None = None) -> float:
        """Bilinear interpolation (linear for a 1-D table), as a timing tool reads the table."""
        i, fx = _interp1(self.index_1, x)
        if self.index_2 is None:
            row = self.values[0] if len(self.values) == 1 else [r[0] for r in self.values]
            return row[i] + fx * (row[min(i + 1, len(row) - 1)] - row[i]) if len(row) > 1 else row[0]
        j, fy = _interp1(self.index_2, y)
        v = self.values
        i1, j1 = min(i + 1, len(self.index_1) - 1), min(j + 1, len(self.index_2) - 1)
        a = v[i][j] + fy * (v[i][j1] - v[i][j])
        b = v[i1][j] + fy * (v[i1][j1] - v[i1][j])
        return a + fx * (b - a)


@dataclass
class Arc:
    related: str
    timing_type: str
    timing_sense: str | None
    tables: dict[str, Table] = field(default_factory=dict)


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_capacitance: float | None = None
    function: str | None = None
    three_state: str | None = None
    related_power: str | None = None
    related_ground: str | None = None
    clock: bool = False
    timing: list[Arc] = field(default_factory=list)
    power: dict[str, dict[str, Table]] = field(default_factory=dict)   # related ("" = own) -> tables


@dataclass
class Cell:
    name: str
    leakage: float | None
    when: dict[str, float]               # Liberty `when` expression -> nW
    states: dict[str, float]             # comment "A=T,EN=0" -> nW
    pins: dict[str, Pin]
    pg_pins: dict[str, tuple[str, str]] = field(default_factory=dict)  # pg_pin -> (voltage_name, pg_type)
    opposite: list[tuple[str, str]] = field(default_factory=list)  # pin_opposite pairs
    # the storage groups: {"kind": "ff" | "latch" | ..., "names": (IQ, IQN), attribute -> expression}
    storage: list[dict] = field(default_factory=list)


@dataclass
class Library:
    name: str
    process: str
    temperature: float
    voltage: float
    max_transition: float
    cells: dict[str, Cell]
    # every simple attribute of the library group as written (units, thresholds, derates, ...)
    # and the voltage_map (name -> V), for the statement of how the tables were measured
    attrs: dict[str, str] = field(default_factory=dict)
    voltage_map: dict[str, float] = field(default_factory=dict)
    operating_conditions: dict[str, dict[str, float]] = field(default_factory=dict)

    @property
    def corner_name(self) -> str:
        return self.name.split("_", 1)[1] if "_" in self.name else self.name


def _table(g, templates) -> Table:
    tmpl = templates.get(_s(g.args[0])) if g.args else None
    i1 = _floats(g["index_1"]) if g.get("index_1") is not None else (tmpl or {}).get("index_1")
    i2 = _floats(g["index_2"]) if g.get("index_2") is not None else (tmpl or {}).get("index_2")
    vals = g.get_array("values")
    rows = [list(map(float, r)) for r in vals]
    if i1 is None:
        raise LibertyError(f"table {g.group_name} without index_1")
    if i2 is None and len(rows) == 1 and len(rows[0]) != len(i1):
        raise LibertyError(f"table {g.group_name}: {len(rows[0])} values for {len(i1)} indices")
    if i2 is not None and (len(rows) != len(i1) or any(len(r) != len(i2) for r in rows)):
        raise LibertyError(f"table {g.group_name}: shape {len(rows)}x{len(rows[0])} "
                           f"against index {len(i1)}x{len(i2)}")
    return Table(i1, i2, rows)


def _str(g, key) -> str | None:
    v = g.get(key)
    return None if v is None else _s(v)


def _opt(g, key):
    v = g.get(key)
    return None if v is None else float(v)


_STATES = re.compile(r"/\*\s*leakage per input state \(nW\):(.*?)\*/", re.S)


def read(text: str) -> Library:
    """Parse a Liberty text into a Library."""
    try:
        lib = parse_liberty(text)
    except Exception as e:   # the parser raises lark errors
        raise LibertyError(f"not a readable Liberty file: {str(e).splitlines()[0][:200]}") from None
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for t in lib.get_groups(kind):
            templates[_s(t.args[0])] = {k: _floats(t[k]) for k in ("index_1", "index_2")
                                       if t.get(k) is not None}
    name = _s(lib.args[0])
    ocs = lib.get_groups("operating_conditions")
    temp = float(ocs[0]["temperature"]) if ocs else float(lib["nom_temperature"])
    m = re.match(r"^[A-Za-z0-9]+_([a-z]{2})_", name)
    if not m:
        raise LibertyError(f"library name {name!r} does not name a process corner (<lib>_<tt|ss|ff..>_...)")
    # per-cell raw text for the comments
    starts = [(mm.group(1), mm.start()) for mm in re.finditer(r"(?m)^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", text)]
    raw = {n: text[s:(starts[k + 1][1] if k + 1 < len(starts) else len(text))] for k, (n, s) in enumerate(starts)}
    cells = {}
    for c in lib.get_groups("cell"):
        cname = _s(c.args[0])
        when = {}
        for lp in c.get_groups("leakage_power"):
            when[_s(lp["when"]) if lp.get("when") is not None else ""] = float(lp["value"])
        states = {}
        mm = _STATES.search(raw.get(cname, ""))
        if mm:
            for item in mm.group(1).split(";"):
                if item.strip():
                    st, val = item.split()
                    states[st] = float(val)
        pins = {}
        for p in c.get_groups("pin"):
            pin = Pin(_s(p.args[0]), _s(p["direction"]) if p.get("direction") is not None else "",
                      _opt(p, "capacitance"), _opt(p, "rise_capacitance"),
                      _opt(p, "fall_capacitance"), _opt(p, "max_capacitance"),
                      *(_str(p, k) for k in ("function", "three_state", "related_power_pin", "related_ground_pin")),
                      _str(p, "clock") == "true")
            for t in p.get_groups("timing"):
                arc = Arc(_s(t["related_pin"]), _s(t.get("timing_type") or "combinational"),
                          _s(t["timing_sense"]) if t.get("timing_sense") is not None else None)
                for k in TABLES + CONSTRAINT_TABLES:
                    gs = t.get_groups(k)
                    if gs:
                        arc.tables[k] = _table(gs[0], templates)
                pin.timing.append(arc)
            for ip in p.get_groups("internal_power"):
                rel = _s(ip["related_pin"]) if ip.get("related_pin") is not None else ""
                pin.power[rel] = {k: _table(ip.get_groups(k)[0], templates)
                                  for k in POWER_TABLES if ip.get_groups(k)}
            pins[pin.name] = pin
        lk = c.get("cell_leakage_power")
        pg = {_s(g.args[0]): (_str(g, "voltage_name") or "", _str(g, "pg_type") or "") for g in c.get_groups("pg_pin")}
        opp = [tuple(_s(x) for x in a.value) for a in c.attributes if a.name == "pin_opposite"]
        storage = [{"kind": g.group_name, "names": tuple(_s(x) for x in g.args),
                    **{a.name: _s(a.value) for a in g.attributes}}
                   for kind in STORAGE for g in c.get_groups(kind)]
        cells[cname] = Cell(cname, None if lk is None else float(lk), when, states, pins, pg, opp, storage)
    attrs = {a.name: _s(a.value) if not isinstance(a.value, (list, tuple)) else ",".join(_s(x) for x in a.value)
             for a in lib.attributes if a.name != "voltage_map"}
    vmap = {_s(a.value[0]): float(a.value[1]) for a in lib.attributes if a.name == "voltage_map"}
    opc = {_s(g.args[0]): {a.name: float(a.value) for a in g.attributes} for g in ocs}
    try:
        nums = float(lib["nom_voltage"]), float(lib.get("default_max_transition") or 0.0)
    except (TypeError, ValueError):
        raise LibertyError("nom_voltage or default_max_transition is not a number") from None
    return Library(name, m.group(1), temp, *nums, cells, attrs, vmap, opc)
