"""What a Liberty file states beside its tables, held to the checker's own simulation and to the
extracted cell. A synthesizer maps logic by each pin's ``function`` and ``three_state``, a timing
tool reads every table through the header's units, thresholds and derate, and a power-aware
tool joins each pin to its rails; a wrong one builds wrong silicon while every number stays
right. Each is an exact point (tolerance "sense"):

* header: the units, the delay and slew thresholds and ``slew_derate_from_library`` are the
  checker's own (decks.UNITS, DELAY_AT, SLEW_LO / SLEW_HI, SLEW_DERATE; an attribute left out
  takes its Liberty default); the corner in the library's name is its nom_voltage,
  nom_temperature, default operating conditions and voltage_map (VDD, VMID = VDD / 2, VSS = 0);
  default_max_transition is the spec's limit (spec, Timing setup of the P&R flow).
* pins: the signal pins are the extracted cell's ports but the supplies, each with the direction
  in which the checker drives or reads it; a cell with devices has as pg_pins exactly the
  supplies its devices connect to, each of its kind (VSS primary_ground, VDD and VMID
  primary_power) and named after a voltage_map entry of its voltage; each pin's
  related_ground_pin and related_power_pin are the rails of its lowest and highest level.
* logic: every output of a cell with binary pins only has a function; in every legal input
  state the level measured at DC (open, and weakly pulled each way: an output that follows the
  pull floats) is the function's value, or high impedance exactly where three_state holds. A
  cell with a ternary pin has neither (a Liberty function is binary). Each pin_opposite pair is
  complementary in every legal state the checker drives.
* storage: the ff (or latch) group and the outputs' functions, run as Liberty defines them over
  the step sequence simulated on the cell (steps.FUNCTION_STEPS), give the measured Q at
  every step from the first at which the group holds a value; the pins marked ``clock`` are the
  variables of clocked_on (of enable for a latch).

Expressions are read by the parser of the PyPI package liberty-parser
(``liberty.boolean_functions``, Liberty's operators and precedence), not by the characterizer's
writer.
"""
from __future__ import annotations

import re
from typing import TYPE_CHECKING

from liberty.boolean_functions import parse_boolean_function

from . import decks as D
from .static import parse_key

if TYPE_CHECKING:
    from sympy import Basic     # liberty-parser's expressions

ENTRIES = ("header", "pin", "direction", "pg_pin", "related_pin", "function", "three_state",
           "pin_opposite", "ff", "latch", "clock")
# Liberty's defaults for the header attributes the checker compares
DEFAULTS = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
            "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
            "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
            "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
            "slew_derate_from_library": 1.0}
PG_TYPE = {"VSS": "primary_ground", "VDD": "primary_power", "VMID": "primary_power"}
TOL = "sense/exact"


class ExprError(ValueError):
    pass


def parse(text: str, names) -> Basic:
    """A Liberty boolean expression whose variables must all be among ``names``."""
    try:
        e = parse_boolean_function(text)
    except Exception:   # the parser raises lark errors
        raise ExprError(f"{text!r} is not a Liberty expression") from None
    bad = sorted(str(s) for s in e.free_symbols if str(s) not in names)
    if bad:
        raise ExprError(f"{text!r} names {', '.join(bad)}, not among {', '.join(sorted(names))}")
    return e


def holds(e: Basic, env: dict[str, bool]) -> bool:
    return bool(e.subs({s: env[str(s)] for s in e.free_symbols}))


def holds_in(text: str, state: dict[str, str]) -> bool:
    """A ``when`` (or any) expression in an input state {pin: "0" | "1"}."""
    return holds(parse(text, state), {p: v == "1" for p, v in state.items()})


def _bit(b: bool) -> str:
    return "1" if b else "0"


# ---- the header -------------------------------------------------------------------------------
_CORNER = re.compile(r"_([a-z]{2})_(n?)(\d+)C_(\d+)v(\d+)$")


def _unit(v: str | None) -> str | None:
    """A unit as one token: "1ns", "1.0 ns" -> 1ns; capacitive_load_unit (1, pf) -> 1pf."""
    if v is None:
        return None
    t = re.sub(r"[\s\",]", "", v).lower()
    m = re.match(r"^([-+]?[\d.]+(?:e[-+]?\d+)?)([a-z]+)$", t)
    return f"{float(m.group(1)):g}{m.group(2)}" if m else t


def _num(v) -> float | None:
    """A header number to the sixth decimal (printing noise below), None if absent or not a number."""
    try:
        return None if v is None else round(float(v), 6)
    except ValueError:
        return None


def header_points(ck, lib) -> None:
    a = lib.attrs
    for k, want in D.UNITS.items():
        ck.same("header", k, _unit(a.get(k)), _unit(want))
    own = {"input_threshold_pct": 100 * D.DELAY_AT, "output_threshold_pct": 100 * D.DELAY_AT,
           "slew_lower_threshold_pct": 100 * D.SLEW_LO, "slew_upper_threshold_pct": 100 * D.SLEW_HI}
    for k, want in [(f"{k}_{d}", v) for k, v in own.items() for d in ("rise", "fall")] + [
            ("slew_derate_from_library", D.SLEW_DERATE), ("default_max_transition", D.MAX_TRANSITION)]:
        ck.same("header", k, _num(a.get(k, DEFAULTS.get(k))), _num(want))
    m = _CORNER.search(lib.name)
    if not m:
        ck.flag("header", "library name", False, f"{lib.name!r} names no corner <process>_<temp>C_<v>v<vv>", TOL)
        return
    temp = (-1 if m.group(2) else 1) * float(m.group(3))
    vdd = float(f"{m.group(4)}.{m.group(5)}")
    oc = lib.operating_conditions.get(a.get("default_operating_conditions", ""), {})
    for k, got, want in (("nom_voltage", a.get("nom_voltage"), vdd), ("nom_temperature", a.get("nom_temperature"), temp),
                         ("operating_conditions voltage", oc.get("voltage"), vdd),
                         ("operating_conditions temperature", oc.get("temperature"), temp),
                         ("voltage_map VDD", lib.voltage_map.get("VDD"), vdd),
                         ("voltage_map VMID", lib.voltage_map.get("VMID"), vdd / 2),
                         ("voltage_map VSS", lib.voltage_map.get("VSS"), 0.0)):
        ck.same("header", f"{k} (corner {m.group(0)[1:]})", _num(got), _num(want))


# ---- pins, supplies, logic, storage ----------------------------------------------------------
def cell_points(ck, rec: dict, lc) -> None:
    decl = rec.get("pins")
    if decl is None:
        ck.flag("pin", "cell", False, "not measured", TOL)
        return
    pin_points(ck, rec, lc)
    if rec.get("sequence") is not None or lc.storage:
        storage_points(ck, rec, lc)
    else:
        logic_points(ck, rec, lc)


def pin_points(ck, rec: dict, lc) -> None:
    decl = rec["pins"]
    ports = [p for p in rec.get("ports", []) if p not in D.RAILS]
    for p in sorted(set(lc.pins) | set(decl) | set(ports)):
        lp = lc.pins.get(p)
        if lp is None:
            ck.flag("pin", p, False, "a port of the cell missing in the Liberty", TOL)
        elif p not in ports or p not in decl:
            ck.flag("pin", p, False, "a pin in the Liberty that the extracted cell has no port for"
                    if p not in ports else "a port the checker does not drive or read", TOL)
        else:
            ck.same("direction", p, lp.direction, decl[p]["direction"])
            lo, hi = decl[p]["rails"]
            ck.same("related_pin", f"{p} related_ground_pin", lp.related_ground, lo)
            ck.same("related_pin", f"{p} related_power_pin", lp.related_power, hi)
    if rec.get("device_rails"):
        ck.same("pg_pin", "pg_pins (the supplies of the devices)", sorted(lc.pg_pins), sorted(rec["device_rails"]))
    for pg, (vname, kind) in sorted(lc.pg_pins.items()):
        if pg not in PG_TYPE:
            ck.flag("pg_pin", pg, False, f"pg_pin {pg} is not a supply of the cell ({', '.join(D.RAILS)})", TOL)
            continue
        ck.same("pg_pin", f"{pg} pg_type", kind, PG_TYPE[pg])
        ck.same("pg_pin", f"{pg} voltage_name", vname, pg)


def _expr(ck, entry: str, where: str, text: str | None, names) -> Basic | None:
    try:
        return parse(text, names)
    except ExprError as e:
        ck.flag(entry, where, False, str(e), TOL)
        return None


def logic_points(ck, rec: dict, lc) -> None:
    decl = rec["pins"]
    ins = [p for p, d in decl.items() if d["direction"] == "input"]
    ternary = any(len(d["levels"]) == 3 for d in decl.values())
    states = rec.get("levels")
    for a, b in lc.opposite:
        bad = [k for k, st in ((k, parse_key(k)) for k in states or {}) if {a, b} <= set(st) and st[a] == st[b]]
        ck.flag("pin_opposite", f"{a}, {b}", bool(states) and not bad and {a, b} <= set(ins),
                f"not complementary in the legal state(s) {'; '.join(bad)}" if bad else
                "pins of the pair are not both inputs, or no legal state measured", TOL)
    for o in [p for p, d in decl.items() if d["direction"] == "output" and p in lc.pins]:
        lp = lc.pins[o]
        if ternary:
            for entry in ("function", "three_state"):
                if getattr(lp, entry) is not None:
                    ck.flag(entry, o, False, f"{entry} {getattr(lp, entry)!r} for a cell with ternary pins "
                            "(a Liberty function is binary)", TOL)
            continue
        if not states:
            ck.flag("function", o, False, "not measured", TOL)
            continue
        if lp.function is None:
            ck.flag("function", o, False, "no function for an output of a binary cell", TOL)
            continue
        fn = _expr(ck, "function", o, lp.function, ins)
        ts = _expr(ck, "three_state", o, lp.three_state, ins) if lp.three_state is not None else None
        if fn is None or (lp.three_state is not None and ts is None):
            continue
        for key, lv in sorted(states.items()):
            env = {p: v == "1" for p, v in parse_key(key).items()}
            m = lv.get(o)
            z = holds(ts, env) if ts is not None else False
            if ts is not None or m == "Z":
                ck.same("three_state", f"{o} at {key or 'no input'} ({lp.three_state or 'none'})",
                        "Z" if z else "driven", "Z" if m == "Z" else "driven")
            if m != "Z":
                ck.same("function", f"{o} at {key or 'no input'} ({lp.function})", _bit(holds(fn, env)), m)


STORAGE = {"ff": ("clocked_on", "next_state"), "latch": ("enable", "data_in")}


def storage_points(ck, rec: dict, lc) -> None:
    decl = rec["pins"]
    ins = [p for p, d in decl.items() if d["direction"] == "input"]
    outs = [p for p, d in decl.items() if d["direction"] == "output" and p in lc.pins]
    seq = rec.get("sequence")
    clocks = sorted(p for p, lp in lc.pins.items() if lp.clock)
    if seq is None:
        ck.flag("ff", "cell", False, f"a {lc.storage[0]['kind']} group in a cell whose outputs are a function of "
                "its inputs at DC", TOL)
        return
    if len(lc.storage) != 1 or lc.storage[0]["kind"] not in STORAGE:
        ck.flag("ff", "cell", False, "no ff or latch group for a cell that stores a value" if not lc.storage else
                f"storage group(s) {[g['kind'] for g in lc.storage]} (one ff or latch expected)", TOL)
        return
    g = lc.storage[0]
    kind, (trig, data) = g["kind"], STORAGE[g["kind"]]
    if len(g["names"]) != 2 or any(k not in g for k in (trig, data)):
        ck.flag(kind, "group", False, f"{kind} ({', '.join(g['names'])}) without {trig} and {data}", TOL)
        return
    iq, iqn = g["names"]
    ex = {k: _expr(ck, kind, k, g[k], ins) for k in (trig, data, "clear", "preset") if k in g}
    for o in outs:
        if lc.pins[o].function is None:
            ck.flag("function", o, False, f"no function for the output of a {kind}", TOL)
    fns = {o: _expr(ck, "function", o, lc.pins[o].function, ins + [iq, iqn]) for o in outs
           if lc.pins[o].function is not None}
    if None in ex.values() or None in fns.values() or len(fns) < len(outs):
        return
    ck.same("clock", "pins marked clock", clocks, sorted(str(s) for s in ex[trig].free_symbols))
    state, prev, n = None, None, 0
    text = f"{kind} {trig} {g[trig]}, {data} {g[data]}; " + ", ".join(f"{o} {lc.pins[o].function}" for o in outs)
    for k, step in enumerate(seq):
        env = {p: step["in"][p] == "1" for p in ins}
        if kind == "ff":
            if prev is not None and not holds(ex[trig], prev) and holds(ex[trig], env):
                state = holds(ex[data], prev)
        elif holds(ex[trig], env):
            state = holds(ex[data], env)
        clr = "clear" in ex and holds(ex["clear"], env)
        pre = "preset" in ex and holds(ex["preset"], env)
        state = None if clr and pre else False if clr else True if pre else state
        prev = env
        if state is None:
            continue
        n += 1
        at = ", ".join(f"{p}={v}" for p, v in step["in"].items())
        for o in outs:
            ck.same(kind, f"{o} at step {k} ({at}; {text})", _bit(holds(fns[o], {**env, iq: state, iqn: not state})),
                    step["out"][o])
    if not n:
        ck.flag(kind, "step sequence", False, f"{text}: the group holds no value at any step", TOL)
