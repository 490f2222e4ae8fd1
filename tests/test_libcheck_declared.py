"""What the Liberty states beside its tables (evtrit.libcheck.declared): each cell's function,
three_state, storage group, pins, supplies and the header, held to the checker's own simulation.

Every row cell is extracted once and its DC operating points taken in every legal input state
at tt and ss (one static session per corner), the flip-flop run through its step sequence; the
committed files must pass. Each damaged copy changes one item of one cell (or of the header)
and must fail on exactly that cell and entry while every other cell passes; a copy written
differently but meaning the same logic must pass.
"""
from __future__ import annotations

import copy
import os
import shutil
from pathlib import Path

import pytest

from evtrit import cells as C
from evtrit.libcheck import compare as CMP
from evtrit.libcheck import declared
from evtrit.libcheck import decks as D
from evtrit.libcheck import measure as M
from evtrit.libcheck import reader
from evtrit.libcheck import static as ST
from evtrit.libcheck import steps

ROOT = Path(__file__).resolve().parents[1]
LIBS = {"tt": ROOT / "lib" / "evtrit__tt_025C_1v80.lib", "ss": ROOT / "lib" / "evtrit__ss_100C_1v60.lib"}

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
                                reason="needs ngspice and the kit")


@pytest.fixture(scope="module")
def libs():
    return {k: reader.read(p.read_text()) for k, p in LIBS.items()}


@pytest.fixture(scope="module")
def recs(libs, tmp_path_factory):
    """{corner: {cell: record}}: DC levels of every legal state (combinational cells) or the step
    sequence (the flip-flop), with the checker's account of the pins, ports and supplies."""
    work = tmp_path_factory.mktemp("declared")
    names = [c.name for c in C.all_cells() if c.row]
    xs = M.extract_all(names, work / "extract", 2)
    comb = [n for n in names if C.get(n).family != "sequential"]
    out = {}
    for key, lib in libs.items():
        cor = D.Corner.from_library(lib)
        rs = M.run_static(comb, xs, cor, str(work / cor.name))
        for n in names:
            if n not in comb:
                rs[n] = {"cell": n, "corner": cor.name, "kind": "sequential",
                         "sequence": steps.measure(xs[n], cor, work / cor.name)}
        for n, r in rs.items():
            r.update(ST.declaration(C.get(n), xs[n]))
        out[key] = rs
    return out


def failures(lib, rs) -> list[dict]:
    out = []
    ck = CMP.Checker("library", lib.corner_name)
    declared.header_points(ck, lib)
    for name, r in [("library", None)] + sorted(rs.items()):
        if r is not None:
            ck = CMP.Checker(name, r["corner"])
            declared.cell_points(ck, r, lib.cells[name])
        out += [{"cell": ck.cell, "corner": ck.corner, **p} for p in ck.points if not p["ok"]]
        ck.points = []
    return out


def test_committed_libraries_pass(libs, recs):
    for key, lib in libs.items():
        assert not [CMP.line(f) for f in failures(lib, recs[key])], key


def test_every_output_of_a_binary_cell_is_compared_in_every_legal_state(libs, recs):
    """The function points cover each legal state of every binary cell; the flip-flop's from
    its first capture on (12 of the 13 steps)."""
    lib, rs = libs["tt"], recs["tt"]
    for name, r in rs.items():
        ck = CMP.Checker(name, r["corner"])
        declared.cell_points(ck, r, lib.cells[name])
        outs = [p for p, d in r["pins"].items() if d["direction"] == "output"]
        ternary = any(len(d["levels"]) == 3 for d in r["pins"].values())
        entry = "ff" if name == "dff_x1" else "function"
        n = sum(1 for p in ck.points if p["entry"] == entry)
        want = 0 if ternary else (len(steps.FUNCTION_STEPS) - 1 if name == "dff_x1" else
                                  sum(1 for lv in r["levels"].values() for o in outs if lv[o] != "Z"))
        assert n == want and (n or ternary or not outs), (name, n, want)


# ---- one item of one cell, or of the header, written wrong ---------------------------------------
def _pin(**kw):
    def f(lib, cell, pin):
        for k, v in kw.items():
            setattr(lib.cells[cell].pins[pin], k, v)
    return f


def _cell(**kw):
    def f(lib, cell, pin):
        for k, v in kw.items():
            setattr(lib.cells[cell], k, v)
    return f


def _ff(**kw):
    def f(lib, cell, pin):
        g = lib.cells[cell].storage[0]
        for k, v in kw.items():
            if v is None:
                g.pop(k, None)
            else:
                g[k] = v
    return f


def _drop_pin(lib, cell, pin):
    del lib.cells[cell].pins[pin]


def _add_pin(lib, cell, pin):
    lib.cells[cell].pins[pin] = reader.Pin(pin, "input", related_power="VDD", related_ground="VSS")


def _pg(name, value):
    def f(lib, cell, pin):
        pg = lib.cells[cell].pg_pins
        if value is None:
            pg.pop(name)
        else:
            pg[name] = value
    return f


def _header(key, value):
    def f(lib, cell, pin):
        if value is None:
            lib.attrs.pop(key)
        else:
            lib.attrs[key] = value
    return f


def _vmap(key, value):
    def f(lib, cell, pin):
        lib.voltage_map[key] = value
    return f


def _oc(key, value):
    def f(lib, cell, pin):
        next(iter(lib.operating_conditions.values()))[key] = value
    return f


def _rename(lib, cell, pin):
    lib.name = "evtrit_tt_100C_1v80"


_LATCH = {"kind": "latch", "names": ("IQ", "IQN"), "enable": "CLK", "data_in": "D"}
# (corner, cell, pin, damage, entries that must fail). The corners alternate so that both files
# are read; every cell but the one named must still pass.
DAMAGES = {
    # logic of combinational cells
    "nand2_x1 as a NOR": ("tt", "nand2_x1", "Y", _pin(function="!(A|B)"), {"function"}),
    "nand2_x1 as an AND": ("ss", "nand2_x1", "Y", _pin(function="A&B"), {"function"}),
    "nor2_x1 as a NAND": ("ss", "nor2_x1", "Y", _pin(function="!(A&B)"), {"function"}),
    "iso_clamplo with A and EN swapped": ("tt", "iso_clamplo", "Y", _pin(function="EN&!A"), {"function"}),
    "iso_clamplo clamping high": ("ss", "iso_clamplo", "Y", _pin(function="A|EN"), {"function"}),
    "inv_x1 as a buffer": ("tt", "inv_x1", "Y", _pin(function="A"), {"function"}),
    "buf_x8 as an inverter": ("ss", "buf_x8", "Y", _pin(function="!A"), {"function"}),
    "inv_x16 without a function": ("tt", "inv_x16", "Y", _pin(function=None), {"function"}),
    "tiehi as a tie-low": ("tt", "tiehi", "Y", _pin(function="0"), {"function"}),
    "tielo as a tie-high": ("ss", "tielo", "Y", _pin(function="1"), {"function"}),
    "ls_dcvs inverting": ("tt", "ls_dcvs", "Y", _pin(function="!A"), {"function"}),
    "ls_dcvs following its complementary input": ("ss", "ls_dcvs", "Y", _pin(function="B"), {"function"}),
    "ls_hi2full inverting": ("ss", "ls_hi2full", "Y", _pin(function="!A"), {"function"}),
    "a function naming a pin the cell lacks": ("tt", "nand2_x1", "Y", _pin(function="A&C"), {"function"}),
    "a function that is no expression": ("tt", "nor2_x1", "Y", _pin(function="A&|B"), {"function"}),
    "tgate function and three_state swapped": ("tt", "tgate", "Y", _pin(function="ENB", three_state="A"),
                                               {"function", "three_state"}),
    "tgate without three_state": ("ss", "tgate", "Y", _pin(three_state=None), {"three_state"}),
    "tgate three_state on the other enable": ("tt", "tgate", "Y", _pin(three_state="EN"), {"three_state"}),
    "a three_state for an output always driven": ("ss", "inv_x1", "Y", _pin(three_state="A"), {"three_state"}),
    "sti with a binary function": ("tt", "sti", "Y", _pin(function="!A"), {"function"}),
    "tiemid as a tie-low": ("ss", "tiemid", "Y", _pin(function="0"), {"function"}),
    "tclamp0 with a three_state": ("tt", "tclamp0", "Y", _pin(three_state="EN"), {"three_state"}),
    "nand2_x1 inputs declared opposite": ("tt", "nand2_x1", None, _cell(opposite=[("A", "B")]), {"pin_opposite"}),
    "ls_dcvs input opposite its output": ("ss", "ls_dcvs", None, _cell(opposite=[("A", "Y")]), {"pin_opposite"}),
    # the flip-flop
    "dff_x1 next_state !D": ("tt", "dff_x1", None, _ff(next_state="!D"), {"ff"}),
    "dff_x1 clocked on the falling edge": ("ss", "dff_x1", None, _ff(clocked_on="!CLK"), {"ff"}),
    "dff_x1 Q function IQN": ("tt", "dff_x1", "Q", _pin(function="IQN"), {"ff"}),
    "dff_x1 Q function D": ("ss", "dff_x1", "Q", _pin(function="D"), {"ff"}),
    "dff_x1 Q without a function": ("tt", "dff_x1", "Q", _pin(function=None), {"function"}),
    "dff_x1 next_state naming its own state": ("tt", "dff_x1", None, _ff(next_state="D&IQ"), {"ff"}),
    "dff_x1 as a latch open while CLK is high": ("tt", "dff_x1", None, _cell(storage=[dict(_LATCH)]), {"latch"}),
    "dff_x1 as a latch open while CLK is low": ("ss", "dff_x1", None,
                                               _cell(storage=[{**_LATCH, "enable": "!CLK"}]), {"latch"}),
    "dff_x1 clocked on a constant": ("ss", "dff_x1", None, _ff(clocked_on="0"), {"ff", "clock"}),
    "dff_x1 without its ff group": ("tt", "dff_x1", None, _cell(storage=[]), {"ff"}),
    "dff_x1 ff without clocked_on": ("ss", "dff_x1", None, _ff(clocked_on=None), {"ff"}),
    "dff_x1 D marked clock": ("tt", "dff_x1", "D", _pin(clock=True), {"clock"}),
    "dff_x1 CLK not marked clock": ("ss", "dff_x1", "CLK", _pin(clock=False), {"clock"}),
    "an ff group in an inverter": ("tt", "inv_x1", None,
                                   _cell(storage=[{"kind": "ff", "names": ("IQ", "IQN"), "next_state": "A",
                                                   "clocked_on": "A"}]), {"ff"}),
    # pins
    "nand2_x1 output declared an input": ("tt", "nand2_x1", "Y", _pin(direction="input"), {"direction"}),
    "inv_x4 input declared an output": ("ss", "inv_x4", "A", _pin(direction="output"), {"direction"}),
    "nand2_x1 without its pin B": ("tt", "nand2_x1", "B", _drop_pin, {"pin"}),
    "nor2_x1 with a pin it lacks": ("ss", "nor2_x1", "C", _add_pin, {"pin"}),
    # supplies
    "ls_lo2full A related to VDD": ("ss", "ls_lo2full", "A", _pin(related_power="VDD"), {"related_pin"}),
    "ls_hi2full A related to ground VSS": ("tt", "ls_hi2full", "A", _pin(related_ground="VSS"), {"related_pin"}),
    "ls_dcvs B related to VDD": ("ss", "ls_dcvs", "B", _pin(related_power="VDD"), {"related_pin"}),
    "inv_x1 Y related to VMID": ("tt", "inv_x1", "Y", _pin(related_power="VMID"), {"related_pin"}),
    "sti Y related to ground VMID": ("ss", "sti", "Y", _pin(related_ground="VMID"), {"related_pin"}),
    "ls_lo2full without its VMID pg_pin": ("tt", "ls_lo2full", None, _pg("VMID", None), {"pg_pin"}),
    "inv_x1 with a VMID pg_pin": ("ss", "inv_x1", None, _pg("VMID", ("VMID", "primary_power")), {"pg_pin"}),
    "nand2_x1 VSS as primary_power": ("tt", "nand2_x1", None, _pg("VSS", ("VSS", "primary_power")), {"pg_pin"}),
    "tiemid VMID at the voltage of VDD": ("ss", "tiemid", None, _pg("VMID", ("VDD", "primary_power")), {"pg_pin"}),
    "a pg_pin that is no supply of the cell": ("tt", "tap_vdd", None, _pg("VPWR", ("VDD", "primary_power")),
                                                {"pg_pin"}),
    # the header
    "slew_derate_from_library 0.5": ("tt", "library", None, _header("slew_derate_from_library", "0.5"), {"header"}),
    "input_threshold_pct_rise 40": ("ss", "library", None, _header("input_threshold_pct_rise", "40.0"), {"header"}),
    "output_threshold_pct_fall 45": ("tt", "library", None, _header("output_threshold_pct_fall", "45.0"), {"header"}),
    "slew_lower_threshold_pct_rise 10": ("ss", "library", None, _header("slew_lower_threshold_pct_rise", "10.0"),
                                         {"header"}),
    "slew_upper_threshold_pct_fall 90": ("tt", "library", None, _header("slew_upper_threshold_pct_fall", "90.0"),
                                         {"header"}),
    "time_unit 1ps": ("ss", "library", None, _header("time_unit", "1ps"), {"header"}),
    "capacitive_load_unit ff": ("tt", "library", None, _header("capacitive_load_unit", "1,ff"), {"header"}),
    "leakage_power_unit 1pW": ("ss", "library", None, _header("leakage_power_unit", "1pW"), {"header"}),
    "voltage_unit 1mV": ("tt", "library", None, _header("voltage_unit", "1mV"), {"header"}),
    "time_unit left out": ("tt", "library", None, _header("time_unit", None), {"header"}),
    "default_max_transition left out (no limit)": ("tt", "library", None, _header("default_max_transition", None),
                                                    {"header"}),
    "default_max_transition not a number": ("ss", "library", None, _header("default_max_transition", "1.5ns"),
                                            {"header"}),
    "default_max_transition 3.0": ("ss", "library", None, _header("default_max_transition", "3.0"), {"header"}),
    "nom_voltage off the name's": ("tt", "library", None, _header("nom_voltage", "1.6"), {"header"}),
    "nom_temperature off the name's": ("ss", "library", None, _header("nom_temperature", "25.0"), {"header"}),
    "operating_conditions voltage off": ("tt", "library", None, _oc("voltage", 1.62), {"header"}),
    "operating_conditions temperature off": ("ss", "library", None, _oc("temperature", 25.0), {"header"}),
    "voltage_map VMID off VDD / 2": ("tt", "library", None, _vmap("VMID", 0.8), {"header"}),
    "voltage_map VSS off 0": ("ss", "library", None, _vmap("VSS", 0.1), {"header"}),
    "a name whose corner differs": ("tt", "library", None, _rename, {"header"}),
}


@pytest.mark.parametrize("name", sorted(DAMAGES))
def test_damage_caught(libs, recs, name):
    corner, cell, pin, damage, entries = DAMAGES[name]
    lib = copy.deepcopy(libs[corner])
    damage(lib, cell, pin)
    bad = failures(lib, recs[corner])
    assert bad, name
    assert {(f["cell"], f["entry"]) for f in bad} == {(cell, e) for e in entries}, [CMP.line(f) for f in bad]


# ---- the same logic written differently, and the header at its defaults and limits ----------------
SAME = {
    "nand2_x1 as a sum of inverted inputs": ("tt", "nand2_x1", "Y", _pin(function="!A | !B")),
    "nand2_x1 with a postfix inversion and an implied AND": ("ss", "nand2_x1", "Y", _pin(function="(A B)'")),
    "iso_clamplo as a NOR of !A and EN": ("tt", "iso_clamplo", "Y", _pin(function="!(!A|EN)")),
    "tgate high impedance on !EN (EN and ENB opposite in every legal state)": ("ss", "tgate", "Y",
                                                                               _pin(three_state="!EN")),
    "ls_dcvs written in its complementary input": ("tt", "ls_dcvs", "Y", _pin(function="!B")),
    "nor2_x1 with XOR terms": ("ss", "nor2_x1", "Y", _pin(function="!(A|B) | (A^A)")),
    "dff_x1 Q as the complement of IQN": ("tt", "dff_x1", "Q", _pin(function="!IQN")),
    "slew_derate_from_library left out (Liberty default 1.0)": ("tt", "library", None,
                                                                _header("slew_derate_from_library", None)),
    "input_threshold_pct_rise left out (default 50)": ("ss", "library", None,
                                                       _header("input_threshold_pct_rise", None)),
    "slew_upper_threshold_pct_rise left out (default 80)": ("tt", "library", None,
                                                            _header("slew_upper_threshold_pct_rise", None)),
    "capacitive_load_unit written 1.0,PF": ("ss", "library", None, _header("capacitive_load_unit", "1.0, PF")),
    "time_unit written 1.0 ns": ("tt", "library", None, _header("time_unit", "1.0 ns")),
}


@pytest.mark.parametrize("name", sorted(SAME))
def test_same_logic_written_differently_passes(libs, recs, name):
    corner, cell, pin, change = SAME[name]
    lib = copy.deepcopy(libs[corner])
    change(lib, cell, pin)
    assert not [CMP.line(f) for f in failures(lib, recs[corner])]


@pytest.mark.parametrize("key,value,caught", [
    ("slew_derate_from_library", "0.999999", True), ("slew_derate_from_library", "1.0000004", False),
    ("slew_derate_from_library", "1.000001", True), ("input_threshold_pct_fall", "49.999999", True),
    ("input_threshold_pct_fall", "50.0000004", False), ("default_max_transition", "1.500001", True),
    ("default_max_transition", "1.4999996", False)])
def test_header_number_at_its_printing_limit(libs, recs, key, value, caught):
    """A header number is the checker's own to the sixth decimal: off by 1e-6 fails, by 4e-7
    (printing) passes."""
    lib = copy.deepcopy(libs["tt"])
    lib.attrs[key] = value
    bad = failures(lib, recs["tt"])
    assert {(f["cell"], f["entry"], f["where"]) for f in bad} == ({("library", "header", key)} if caught else set())


# ---- through the reader: the issue's text, each attribute as a Liberty file writes it -------------
def _edit(text: str, cell: str, old: str, new: str) -> str:
    start = text.index(f"  cell ({cell}) {{")
    end = text.find("\n  cell (", start + 1)
    end = len(text) if end < 0 else end
    block = text[start:end]
    assert block.count(old) == 1, (cell, old)
    return text[:start] + block.replace(old, new) + text[end:]


TEXT = {
    "function": ("tt", "nand2_x1", 'function : "!(A&B)";', 'function : "!(A|B)";', "function"),
    "three_state": ("tt", "tgate", 'three_state : "ENB";', 'three_state : "EN";', "three_state"),
    "direction": ("tt", "nand2_x1", "      direction : output;", "      direction : input;", "direction"),
    "related_power_pin": ("ss", "ls_lo2full", "related_power_pin : VMID;", "related_power_pin : VDD;",
                          "related_pin"),
    "related_ground_pin": ("tt", "ls_hi2full", "related_ground_pin : VMID;", "related_ground_pin : VSS;",
                           "related_pin"),
    "pg_type": ("ss", "inv_x1", "pg_type : primary_ground;", "pg_type : primary_power;", "pg_pin"),
    "voltage_name": ("tt", "tiemid", "voltage_name : VMID;", "voltage_name : VDD;", "pg_pin"),
    "pin_opposite": ("ss", "ls_dcvs", 'pin_opposite ("A", "B");', 'pin_opposite ("A", "Y");', "pin_opposite"),
    "next_state": ("tt", "dff_x1", 'next_state : "D";', 'next_state : "!D";', "ff"),
    "clocked_on": ("ss", "dff_x1", 'clocked_on : "CLK";', 'clocked_on : "!CLK";', "ff"),
    "clock": ("tt", "dff_x1", "      clock : true;\n", "", "clock"),
}


@pytest.mark.parametrize("attr", sorted(TEXT))
def test_written_attribute_is_read_and_checked(libs, recs, attr):
    corner, cell, old, new, entry = TEXT[attr]
    text = LIBS[corner].read_text()
    bad = failures(reader.read(_edit(text, cell, old, new)), recs[corner])
    assert {(f["cell"], f["entry"]) for f in bad} == {(cell, entry)}, [CMP.line(f) for f in bad]


def test_slew_derate_written_in_the_header_is_checked(recs):
    text = LIBS["tt"].read_text().replace("slew_derate_from_library : 1.0;", "slew_derate_from_library : 0.5;")
    bad = failures(reader.read(text), recs["tt"])
    assert {(f["cell"], f["entry"], f["where"]) for f in bad} == {("library", "header", "slew_derate_from_library")}


def test_compare_holds_the_header_and_every_cell(libs, recs):
    """compare() (what the command runs) makes the header's points once per library and each
    cell's beside its tables: a damaged header and a damaged function both fail there."""
    lib = copy.deepcopy(libs["ss"])
    lib.attrs["slew_derate_from_library"] = "0.5"
    lib.cells["nor2_x1"].pins["Y"].function = "!(A&B)"
    pts = CMP.compare(list(recs["ss"].values()), lib)
    bad = {(f["cell"], f["entry"]) for f in CMP.failures(pts) if f["entry"] in declared.ENTRIES}
    assert bad == {("library", "header"), ("nor2_x1", "function")}
    assert sum(1 for p in pts if p["cell"] == "library") == len(
        [p for p in pts if p["cell"] == "library" and p["entry"] == "header"]) > 10


# ---- the storage model on its own: a latch, and the decoding of Q ------------------------------------
def _latch_record():
    """A record of a latch open while CLK is high (Q follows D then, holds while CLK is low), over
    the flip-flop's step sequence."""
    q, seq = None, []
    for st in steps.FUNCTION_STEPS:
        q = st["D"] if st["CLK"] == "1" else q
        seq.append({"in": dict(st), "out": {"Q": q or "X"}})
    pins = {"D": {"direction": "input", "levels": ["0", "1"], "rails": ["VSS", "VDD"]},
            "CLK": {"direction": "input", "levels": ["0", "1"], "rails": ["VSS", "VDD"]},
            "Q": {"direction": "output", "levels": ["0", "1"], "rails": ["VSS", "VDD"]}}
    return {"cell": "latch", "corner": "tt_025C_1v80", "pins": pins, "sequence": seq}


@pytest.mark.parametrize("group,ok", [
    ({"kind": "latch", "names": ("IQ", "IQN"), "enable": "CLK", "data_in": "D"}, True),
    ({"kind": "latch", "names": ("IQ", "IQN"), "enable": "!CLK", "data_in": "D"}, False),
    ({"kind": "ff", "names": ("IQ", "IQN"), "clocked_on": "CLK", "next_state": "D"}, False),
    ({"kind": "latch", "names": ("IQ", "IQN"), "enable": "CLK", "data_in": "D", "clear": "D&!D"}, True),
    ({"kind": "latch", "names": ("IQ", "IQN"), "enable": "CLK", "data_in": "D", "clear": "!D"}, False)])
def test_a_latch_is_run_as_liberty_defines_it(group, ok):
    lc = reader.Cell("latch", None, {}, {}, {p: reader.Pin(p, d["direction"], clock=p == "CLK",
                                                           function="IQ" if p == "Q" else None)
                                             for p, d in _latch_record()["pins"].items()}, storage=[group])
    ck = CMP.Checker("latch", "tt_025C_1v80")
    declared.storage_points(ck, _latch_record(), lc)
    bad = [CMP.line({"cell": "latch", "corner": "tt", **p}) for p in ck.points if not p["ok"]]
    assert bool(bad) != ok, bad


@pytest.mark.parametrize("share,level", [(0.099, "0"), (0.101, "X"), (0.5, "X"), (0.899, "X"), (0.901, "1")])
def test_q_is_a_level_within_its_window(libs, share, level):
    """Q of a step is read as a level within Q_WINDOW (10 %) of VDD of it, else X (never a
    level the flip-flop did not reach)."""
    cor = D.Corner.from_library(libs["tt"])
    vals = {f"fq_{k}": share * cor.vdd for k in range(len(steps.FUNCTION_STEPS))}
    assert {st["out"]["Q"] for st in steps.analyse(cor, vals)} == {level}
