"""Views: LEF read by OpenROAD without warnings, its pin shapes exactly the drawn ones under the
names their GDS labels give, committed files equal to regenerated ones, Verilog models readable
by Icarus, Yosys and Verilator."""
import os
import re
import subprocess
from pathlib import Path

import pytest

from evtrit import cells, pdk
from evtrit.geom import Layout
from evtrit.views import lef, verilog

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def lib_lef():
    return lef.library_lef()


@pytest.fixture(scope="module")
def all_gds(tmp_path_factory):
    top = Layout("all_cells")
    for c in cells.all_cells():
        top.place(c.build().cell, 0, 0)
    g = tmp_path_factory.mktemp("g") / "all.gds"
    top.write_gds(g)
    return g


def test_committed_lef_equals_regenerated(lib_lef):
    assert (ROOT / "lib" / "evtrit.lef").read_text() == lib_lef, "lib/evtrit.lef is stale: run `evtrit library`"
    assert (ROOT / "lib" / "evtrit_blackbox.v").read_text() == verilog.library_stubs()


@pytest.mark.parametrize("name", [c.name for c in cells.all_cells()])
def test_verilog_model_declares_the_port_order(name):
    """The cell's Verilog model and its blackbox stub declare the cell's ports in its declared
    order (the order its schematic's .subckt line must hold, see verify.lvs); a model with two
    ports swapped is told apart."""
    c = cells.get(name)
    text = c.verilog.read_text()
    assert verilog.module_ports(text, name) == c.ports
    assert verilog.module_ports(verilog.stub(c), name) == c.ports
    a, b = c.ports[:2]
    m = re.search(rf"module {name} \((.*?)\)\s*;", text, re.S)
    head = re.sub(rf"\b({a}|{b})\b", lambda x: b if x.group() == a else a, m.group(1))
    assert verilog.module_ports(text[:m.start(1)] + head + text[m.end(1):], name) != c.ports


def test_openroad_reads_lef_without_warnings(lib_lef, tmp_path):
    f = tmp_path / "evtrit.lef"
    f.write_text(lib_lef)
    tlef = pdk.ref_file("sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
    tcl = tmp_path / "r.tcl"
    tcl.write_text(f"read_lef {tlef}\nread_lef {f}\nexit\n")
    p = subprocess.run(["openroad", "-no_init", "-exit", str(tcl)], capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert f"created {len(cells.all_cells())} library cells" in out, out
    ours = out[out.index(str(f)):]
    assert "WARNING" not in ours and "ERROR" not in ours, ours


@pytest.mark.parametrize("which", ["committed", "regenerated"])
def test_lef_pins_are_the_drawn_shapes(which, lib_lef, all_gds):
    """The LEF shipped in lib/ and the one the cells' source writes: each pin on the shapes its
    GDS label names."""
    text = (ROOT / "lib" / "evtrit.lef").read_text() if which == "committed" else lib_lef
    assert lef.check_against_gds(text, all_gds) == []


def test_lef_pin_moved_off_its_shape_is_caught(lib_lef, all_gds):
    # damaged copy: the first RECT of inv_x1's pin A moves by one grid step (5 nm)
    m = re.search(r"(MACRO inv_x1.*?PIN A.*?RECT )([\d.]+)", lib_lef, re.S)
    bad = lib_lef[:m.start(2)] + f"{float(m.group(2)) + 0.005:.3f}" + lib_lef[m.end(2):]
    probs = lef.check_against_gds(bad, all_gds)
    assert len(probs) == 2 and probs[0].startswith("inv_x1/A: LEF rect li1") and "not a drawn pin shape" in probs[0], probs
    assert probs[1].startswith("inv_x1: drawn li1 pin shape") and "(A) missing from the LEF" in probs[1], probs


def _macro(text: str, name: str) -> str:
    return re.search(rf"^MACRO {name}\n.*?^END {name}\n", text, re.S | re.M).group()


def _rename(block: str, names: dict[str, str]) -> str:
    """A MACRO block with its PIN groups renamed (old -> new), every rectangle unchanged."""
    return re.sub(r"^(  (?:PIN|END) )(\S+)$", lambda m: m.group(1) + names.get(m.group(2), m.group(2)),
                  block, flags=re.M)


PIN_NAMES_CASE = Path(os.environ.get("EVTRIT_LEF_PIN_NAMES_CASE", ROOT / "tests" / "fixtures" / "c-lef-pin-names"))


def test_lef_pin_names_case_caught(lib_lef, all_gds):
    """The shared case: the library LEF with iso_clamplo's pins A and EN trading names, every
    rectangle unchanged. The check reports both pins, each on the shape labelled by the other."""
    bad = (PIN_NAMES_CASE / "evtrit.names_swapped.lef").read_text()
    # the case is what it says: the committed LEF but for the two names
    assert bad != lib_lef and _rename(_macro(bad, "iso_clamplo"), {"A": "EN", "EN": "A"}) == _macro(lib_lef, "iso_clamplo")
    assert bad.replace(_macro(bad, "iso_clamplo"), "") == lib_lef.replace(_macro(lib_lef, "iso_clamplo"), "")
    probs = lef.check_against_gds(bad, all_gds)
    assert [p.split(":")[0] for p in probs] == ["iso_clamplo/A", "iso_clamplo/EN"], probs
    assert "labelled EN" in probs[0] and "labelled A" in probs[1], probs


@pytest.mark.parametrize("name", [c.name for c in cells.all_cells()])
def test_lef_pin_names_held_to_the_labels(name, lib_lef, all_gds):
    """Every cell: its LEF passes; each pair of its pins (signal and supply) with their names
    traded is reported on both pins and nothing else; a pin renamed to a name the cell has no
    label for, and one shape handed to another pin, are each reported on that pin alone."""
    good = lef.header() + _macro(lib_lef, name)
    assert lef.check_against_gds(good, all_gds) == []
    pins = list(lef.parse_pins(good)[name])
    for a, b in zip(pins, pins[1:]):
        probs = lef.check_against_gds(_rename(good, {a: b, b: a}), all_gds)
        assert sorted(p.split(":")[0] for p in probs) == sorted([f"{name}/{a}", f"{name}/{b}"]), (a, b, probs)
        assert all(f"labelled {b}" in p for p in probs if p.startswith(f"{name}/{a}:")), probs
    probs = lef.check_against_gds(_rename(good, {pins[0]: "Q9"}), all_gds)
    assert [p.split(":")[0] for p in probs] == [f"{name}/Q9"] and f"labelled {pins[0]}" in probs[0], probs
    if len(pins) > 1:
        # the last RECT of the first pin moves into the second pin's group
        blk = _macro(good, name)
        first = re.search(rf"^  PIN {pins[0]}\n.*?^  END {pins[0]}\n", blk, re.S | re.M).group()
        rect = re.findall(r"^ +RECT .*\n", first, re.M)[-1]
        layer = re.findall(r"^ +LAYER (\S+) ;\n(?=(?: +RECT .*\n)*" + re.escape(rect) + ")", first, re.M)[-1]
        second = re.search(rf"^  PIN {pins[1]}\n.*?^    PORT\n", blk, re.S | re.M).group()
        moved = blk.replace(first, first.replace(rect, "", 1) if len(re.findall(r"^ +RECT ", first, re.M)) > 1 else "")
        moved = moved.replace(second, second + f"      LAYER {layer} ;\n" + rect)
        probs = lef.check_against_gds(good.replace(blk, moved), all_gds)
        assert [p.split(":")[0] for p in probs] == [f"{name}/{pins[1]}"] and f"labelled {pins[0]}" in probs[0], probs


def test_lef_check_reads_the_gds_labels(lib_lef, all_gds, tmp_path):
    """The GDS side: a pin whose label is lost, and a pin whose conductor carries a second
    label as well (a short to A), are each reported on that pin alone; a shape that is not a
    rectangle is named; a drawn pin shape left out of the LEF is reported as missing, and a pin
    group left with no rectangle is named."""
    import gdstk
    good = lef.header() + _macro(lib_lef, "iso_clamplo")

    def damaged(fname, change):
        lib = gdstk.read_gds(str(all_gds))
        change(next(c for c in lib.cells if c.name == "iso_clamplo"))
        lib.write_gds(str(tmp_path / fname))
        return lef.check_against_gds(good, tmp_path / fname)

    def short(cell):
        en = next(lb for lb in cell.labels if lb.text == "EN")
        cell.add(gdstk.Label("A", en.origin, layer=en.layer, texttype=en.texttype))
    for change, want in ((lambda c: c.remove(*[lb for lb in c.labels if lb.text == "EN"]), "that carry no label"),
                         (short, "labelled A, EN")):
        probs = damaged("d.gds", change)
        assert [p.split(":")[0] for p in probs] == ["iso_clamplo/EN"] and want in probs[0], probs
    # a conductor that is not a rectangle is named, not read as its bounding box
    probs = damaged("l.gds", lambda c: c.add(gdstk.Polygon([(0, 0), (0.2, 0), (0.2, 0.1), (0.1, 0.1), (0.1, 0.2),
                                                             (0, 0.2)], *pdk.layer("li1"))))
    assert probs == ["iso_clamplo: li1 drawing shape at (0.0, 0.0) is not a rectangle (read as rectangles)"], probs
    blk = _macro(good, "iso_clamplo")
    pin = re.search(r"^  PIN EN\n.*?^  END EN\n", blk, re.S | re.M).group()
    probs = lef.check_against_gds(good.replace(pin, ""), all_gds)
    assert probs and all(p.startswith("iso_clamplo: drawn li1 pin shape") and "(EN) missing from the LEF" in p
                         for p in probs), probs
    # the group kept, its rectangles gone: the pin is named, its shapes missing
    empty = lef.check_against_gds(good.replace(pin, re.sub(r"^ +RECT .*\n", "", pin, flags=re.M)), all_gds)
    assert empty == ["iso_clamplo/EN: no shape in the LEF"] + probs, empty


@pytest.mark.parametrize("tool", ["iverilog", "yosys", "verilator"])
def test_models_readable(tool, tmp_path):
    files = [str(c.verilog) for c in cells.all_cells()]
    for defs in ([], ["USE_POWER_PINS"]):
        if tool == "iverilog":
            cmd = ["iverilog", "-g2012", "-o", str(tmp_path / "a.out")] + [f"-D{d}" for d in defs] + files
        elif tool == "yosys":
            cmd = ["yosys", "-q", "-p", " ".join(f"read_verilog {'-D' + defs[0] if defs else ''} {f};" for f in files)]
        else:
            cmd = ["verilator", "--lint-only", "-Wno-fatal", "-Wno-MULTITOP", "-Wno-DECLFILENAME"] + \
                  [f"-D{d}" for d in defs] + files
        p = subprocess.run(cmd, capture_output=True, text=True)
        assert p.returncode == 0, p.stderr[-2000:]
