"""Views: LEF read by OpenROAD without warnings, pin shapes exactly the drawn ones, committed
files equal to regenerated ones, Verilog models readable by Icarus, Yosys and Verilator."""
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


def test_lef_pins_are_the_drawn_shapes(lib_lef, all_gds):
    assert lef.check_against_gds(lib_lef, all_gds) == []


def test_lef_pin_moved_off_its_shape_is_caught(lib_lef, all_gds):
    # damaged copy: the first RECT of inv_x1's pin A moves by 0.05 um
    m = re.search(r"(MACRO inv_x1.*?PIN A.*?RECT )([\d.]+)", lib_lef, re.S)
    bad = lib_lef[:m.start(2)] + f"{float(m.group(2)) + 0.05:.3f}" + lib_lef[m.end(2):]
    probs = lef.check_against_gds(bad, all_gds)
    assert any("inv_x1/A" in p for p in probs), probs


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
