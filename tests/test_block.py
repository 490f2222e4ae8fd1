"""The P&R block: the flow runs clean, and its checks catch a damaged block.

The whole flow (OpenROAD, OpenSTA, merge, Magic DRC, KLayout deck, LVS) takes about 15 s on the
block; it runs once per session (two more runs for the damaged power grid)."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import gdstk
import pytest

from evtrit import block, cells, pdk, template as T
from evtrit.verify import extract, klayout_drc, lvs, magic_drc

CASES = Path(__file__).parent / "cases"


# ---- fast: the netlist side ------------------------------------------------------------------
def test_block_netlist_uses_only_library_cells_with_known_pins():
    net = block.parse_verilog(CASES / "block.v", "block")
    assert net.top == "block" and net.insts
    for master, name, pins in net.insts:
        c = cells.get(master)          # raises for a cell the library does not have
        assert set(pins) <= set(c.pins), f"{name}: pins {set(pins) - set(c.pins)} not on {master}"
        assert set(pins) == set(c.pins), f"{name} ({master}) leaves {set(c.pins) - set(pins)} open"


def test_block_nets_have_one_driver():
    net = block.parse_verilog(CASES / "block.v", "block")
    drivers: dict[str, list[str]] = {}
    for master, name, pins in net.insts:
        for p, n in pins.items():
            if cells.get(master).pins[p] == "output":
                drivers.setdefault(n, []).append(name)
    for p, d in net.ports:
        if d == "input":
            drivers.setdefault(p, []).append("port")
    multi = {n: d for n, d in drivers.items() if len(d) > 1}
    assert not multi, multi
    used = {n for _, _, pins in net.insts for n in pins.values()}
    assert used <= set(drivers), f"undriven nets {used - set(drivers)}"


def test_schematic_connects_supplies_by_name(tmp_path):
    net = block.parse_verilog(CASES / "block.v", "block")
    sch = block.schematic(net, sorted({m for m, _, _ in net.insts}), tmp_path / "b.spice")
    text = sch.read_text()
    top = text[text.index(".subckt block"):]
    assert top.splitlines()[0].split()[-3:] == ["VDD", "VSS", "VMID"]
    assert len([ln for ln in top.splitlines() if ln.startswith("X")]) == len(net.insts)


def test_schematic_connects_cells_in_their_declared_port_order(tmp_path, monkeypatch):
    """Every instance line lists its nets in the cell's declared port order, not in its
    schematic's: with iso_clamplo's schematic listing EN before A, the block's schematic still
    connects by the declared order, and the port-order check of LVS names that schematic."""
    from damaged import ports_swapped_library
    net = block.parse_verilog(CASES / "block.v", "block")
    masters = sorted({m for m, _, _ in net.insts})
    assert "iso_clamplo" in masters
    good = block.schematic(net, masters, tmp_path / "good.spice").read_text()
    monkeypatch.setattr(cells, "HERE", ports_swapped_library(tmp_path / "lib"))
    sch = block.schematic(net, masters, tmp_path / "b.spice")
    inst = lambda t: [ln for ln in t.splitlines() if ln.startswith("X")]
    assert inst(sch.read_text()) == inst(good)
    for master, name, pins in net.insts:
        line = next(ln for ln in inst(good) if ln.startswith(f"X{block._net(name)} "))
        want = [pins[p] if p in pins else p for p in cells.get(master).ports]
        assert line.split()[1:-1] == [block._net(n) for n in want], line
    lay = tmp_path / "lay.spice"
    lay.write_text(".subckt block\n.ends\n")
    assert lvs.port_order_errors(lay, "block", sch) == [
        "schematic iso_clamplo (EN A Y VDD VSS VMID), declared (A EN Y VDD VSS VMID)"]
    assert lvs.port_order_errors(lay, "block", tmp_path / "good.spice") == []


def test_placeholder_liberty_covers_the_lef():
    text = (block.LIB / "evtrit.lef").read_text()
    lib = block.placeholder_liberty("tt", text)
    for m in block.lef_sizes(text):
        assert f"cell ({m})" in lib


# ---- the flow ----------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def flow(tmp_path_factory):
    # the landing check (evtrit.landing) names the directory, to put the block in its summary
    d = Path(os.environ["EVTRIT_BLOCK_DIR"]) if os.environ.get("EVTRIT_BLOCK_DIR") else tmp_path_factory.mktemp("blk")
    return block.run(d, every_cell=True), d / "block"


def test_block_flow_is_clean(flow):
    r, _ = flow
    assert not r.error, r.error
    assert not r.pin_access, f"no access point for {r.pin_access}"
    assert r.route_drc == 0
    assert r.power_grid == {"VDD": True, "VSS": True, "VMID": True}
    assert r.drc_magic["count"] == 0, r.drc_magic
    assert r.drc_klayout["count"] == 0, r.drc_klayout
    assert r.lvs["clean"], r.lvs["summary"]
    # every min-area patch found room clear of other metal
    assert all(p[-1] for p in r.min_area_patches), r.min_area_patches
    assert not r.missing_cells, f"row cells not in the block: {r.missing_cells}"
    assert not r.placeholder_liberty, "the block was timed with a placeholder Liberty"
    for c in ("tt", "ss"):
        assert r.sta[c]["endpoints"] > 0
        # the block meets its constraints (tests/cases/block.sdc) at both corners
        assert r.sta[c]["wns_max"] >= 0 and r.sta[c]["wns_min"] >= 0, (c, r.sta[c])
    # ss is the slow corner
    assert r.sta["ss"]["wns_max"] <= r.sta["tt"]["wns_max"]


def _damaged(flow, tmp_path, add):
    r, root = flow
    lib = gdstk.read_gds(str(root / "block.gds"))
    top = next(c for c in lib.cells if c.name == "block")
    add(top)
    g = tmp_path / "block.gds"
    lib.write_gds(str(g))
    return g


def test_damaged_block_drc(flow, tmp_path):
    L, D = pdk.layer("met1")
    g = _damaged(flow, tmp_path, lambda top: top.add(gdstk.rectangle((1.0, 1.0), (1.1, 3.0), layer=L, datatype=D)))
    assert "met1.1" in magic_drc.drc(g, "block", tmp_path / "m").by_rule
    assert "m1.1" in klayout_drc.drc(g, "block", tmp_path / "k").by_rule


def test_damaged_block_lvs_short(flow, tmp_path):
    r, root = flow
    L, D = pdk.layer("met2")
    pins = sorted(p for p in block.parse_verilog(root / "openroad" / "block.v").ports)
    # a met2 bar along the bottom edge shorts the top-level pins placed there
    g = _damaged(flow, tmp_path, lambda top: top.add(
        gdstk.rectangle((0.0, 0.1), (r.die_um[0], 0.4), layer=L, datatype=D)))
    ex = extract.extract(g, "block", tmp_path / "e", parasitics=False)
    v = lvs.lvs(ex.lvs_spice, "block", root / "lvs" / "block.spice", "block", tmp_path / "l")
    assert pins and not v.clean, v.summary()


def _faulty_flow(tmp_path, patch: str) -> Path:
    """A copy of flow/openroad with one deliberate fault: a patch of tests/cases/flow_faults,
    applied with git apply to the copy (never to the shipped scripts)."""
    src = CASES / "flow_faults" / patch
    assert src.read_text().startswith("DELIBERATE TEST FAULT"), src
    copy = tmp_path / "flow"
    shutil.copytree(block.FLOW, copy)
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(tmp_path))   # the copy is in no repository
    subprocess.run(["git", "apply", str(src)], cwd=copy, env=env, check=True, capture_output=True)
    changed = [f.name for f in sorted(block.FLOW.iterdir())
               if f.read_bytes() != (copy / f.name).read_bytes()]
    assert changed, f"{patch} changed nothing"
    return copy


def test_vmid_row_left_open_is_caught(tmp_path):
    # row 0's VMID strap left off the grid (no via3): its cells' VMID tracks hang in the air
    r = block.run(tmp_path, signoff=False, flow=_faulty_flow(tmp_path, "vmid_row_open.patch"))
    assert r.power_grid.get("VMID") is False, r.summary()
    assert not r.ok


def test_vmid_cell_left_off_its_strap_is_caught(tmp_path):
    # one cell that uses VMID (the sub-rail STI) without its via2 from the row's strap: only
    # the cells that use VMID carry the track, so nothing else reaches it
    r = block.run(tmp_path, signoff=False, flow=_faulty_flow(tmp_path, "vmid_cell_off_strap.patch"))
    assert r.power_grid.get("VMID") is False, r.summary()
    assert not r.ok


# the inputs of the flow scripts: everything they may read from the environment
FLOW_INPUTS = {"EVTRIT_TECH_LEF", "EVTRIT_LEF", "EVTRIT_LIB", "EVTRIT_VERILOG", "EVTRIT_TOP",
               "EVTRIT_SDC", "EVTRIT_OUT", "EVTRIT_THREADS", "EVTRIT_RCX_RULES",       # flow.tcl
               "EVTRIT_NETLIST", "EVTRIT_SPEF",                                        # sta.tcl
               "EVTRIT_RTL", "EVTRIT_NETLIST_OUT",                                     # synth.tcl
               "EVTRIT_MODELS", "EVTRIT_DEPTH"}                                        # equiv.tcl


def test_flow_scripts_read_only_their_inputs():
    """The shipped scripts read no setting from the environment (no switch that changes or
    damages the layout): only the input files and names that evtrit passes them, each listed
    in its script's header."""
    root = Path(__file__).parents[1] / "flow"
    for f in sorted(root.rglob("*.tcl")):
        text = f.read_text()
        assert "FAULT" not in text and "env_or" not in text, f
        read = set(re.findall(r"env\((\w+)\)", text)) | set(re.findall(r"need_env (\w+)", text))
        read.discard("name")             # need_env's own body
        read.discard("TMPDIR")           # synth.tcl sets it for abc
        assert read <= FLOW_INPUTS, f"{f.name} reads {sorted(read - FLOW_INPUTS)}"
        header = (root / "openroad" / "common.tcl").read_text() if f.parent.name == "openroad" else text
        for name in read:
            assert re.search(rf"^#.*\b{name}\b", header + text, re.M), f"{name} ({f.name}) not documented"


def test_flow_gets_no_variable_of_the_callers_environment(monkeypatch):
    """A variable left in the caller's shell (a former switch, a stray SPEF) does not reach the
    scripts: tool_env passes only the inputs evtrit sets."""
    for k, v in {"EVTRIT_SKIP_VMID_ROW": "0", "EVTRIT_SKIP_VMID_INST": "u_stis",
                 "EVTRIT_TAP_PITCH": "60", "EVTRIT_M4_W": "0.5", "EVTRIT_SPEF": "/tmp/x.spef",
                 "EVTRIT_DONT_USE": "inv_x1"}.items():
        monkeypatch.setenv(k, v)
    env = block.tool_env(EVTRIT_TOP="block", EVTRIT_OUT=Path("out"))
    assert {k for k in env if k.startswith("EVTRIT_")} == {"EVTRIT_TOP", "EVTRIT_OUT"}
    assert env["EVTRIT_OUT"] == "out" and env["PATH"] == os.environ["PATH"]


def test_vmid_vias_follow_the_template():
    """flow/openroad keeps its own copy of the VMID strap numbers (template.VMID_STRAP_W,
    VMID_VIA_PITCH): they must be the same."""
    tcl = (Path(__file__).parents[1] / "flow" / "openroad")
    w = float(re.search(r"set VMID_STRAP_W\s+([\d.]+)", (tcl / "common.tcl").read_text()).group(1))
    pitch = float(re.search(r"\$w / \(([\d.]+) \* \$dbu\)", (tcl / "vmid.tcl").read_text()).group(1))
    assert w == T.VMID_STRAP_W and pitch == T.VMID_VIA_PITCH
