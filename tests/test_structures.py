"""Structures: the channel router keeps to the kit's tracks and proves its result (its own check
and LVS of the routed layout), and both checks catch a damaged route; the DFF's sequential bench
model; the structure commands' errors for cells the library does not have yet."""
import subprocess
import sys
from pathlib import Path

import pytest
from struct_damage import via_removed, wire_moved_to_short

from evtrit import cells
from evtrit.structures import core, designs
from evtrit.verify import extract, klayout_drc, lvs, magic_drc


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    """A 3-stage inv_x1 ring with one divider stage: small, but every kind of route."""
    d = designs.ring("inv_x1", 3, dividers=1)
    b = core.build(d)
    out = tmp_path_factory.mktemp("ring")
    files = core.write(b, out)
    return d, b, out, files


@pytest.mark.parametrize("cell", ["sti_subrail", "sti", "inv_x1", "inv_x16", "buf_x4"])
def test_ring_divider_brings_the_estimate_to_the_out_rate(cell):
    """The divider of a default ring: the least count of stages that brings the ring's estimated
    tt frequency (committed Liberty) to OUT_MAX_MHZ or below."""
    d = designs.ring(cell, 5)
    f = 1e3 / designs.loop_period_ns(d.insts, d.meta["loop"], "tt_025C_1v80")
    k = d.meta["dividers"]
    assert f / 2 ** k <= designs.OUT_MAX_MHZ < f / 2 ** (k - 1) or k == 1
    assert d.meta["divided"] == [f"c{i}" for i in range(k + 1)]
    assert designs.ring(cell, 5, dividers=1).meta["dividers"] == 1


def _lvs(lay, name, cdl, work, order=None):
    """LVS as the structure flow runs it: the top's declared port order given."""
    g = work / f"{name}.gds"
    lay.write_gds(g)
    ex = extract.extract(g, name, work / "ext", parasitics=False)
    return lvs.lvs(ex.lvs_spice, name, cdl, name, work / "lvs", ports={name: order})


def test_router_check_passes_and_routes_keep_to_kit_tracks(small):
    d, b, _, _ = small
    assert b.router.check() == []
    tr = b.router.tracks
    n_wires = 0
    for s in b.router.rt.added:
        r = s.rect
        w = b.router.metals[[m.name for m in b.router.metals].index(s.layer)].width if s.layer.startswith("met") else 0
        if not s.layer.startswith("met") or abs(min(r.x1 - r.x0, r.y1 - r.y0) - w) > 1e-6:
            continue   # pads and fills: only wires are on tracks
        horizontal = (r.x1 - r.x0) > (r.y1 - r.y0)
        pref, pitch, off = tr[s.layer]
        if (pref == "h") != horizontal:
            continue   # a short wrong-way jog
        c = (r.y0 + r.y1) / 2 if horizontal else (r.x0 + r.x1) / 2
        k = (c - off) / pitch
        on_track = abs(k - round(k)) < 1e-6
        if s.layer in ("met3", "met4"):
            assert on_track, f"{s.layer} wire of {s.net} off the kit's tracks: {r}"
        n_wires += on_track
    assert n_wires > 20


def test_routed_structure_drc_and_lvs_clean(small):
    d, b, out, files = small
    g = files["gds"]
    m = magic_drc.drc(g, d.name, out / "drc_m")
    k = klayout_drc.drc(g, d.name, out / "drc_k")
    assert m.clean, m.summary()
    assert k.clean, k.summary()
    r = _lvs(b.layout, d.name, files["cdl"], out / "good", core.port_order(d.ports))
    assert r.clean, r.summary()


def test_structure_port_order_is_checked(small):
    """The structure's layout extracts with its ports in its declared order, and a netlist whose
    .subckt line lists two of them swapped fails LVS on the port order."""
    d, b, out, files = small
    order = core.port_order(d.ports)
    text = Path(files["cdl"]).read_text()
    swapped = [order[1], order[0]] + order[2:]
    bad = out / "swapped.cdl"
    bad.write_text(text.replace(f".subckt {d.name} {' '.join(order)}", f".subckt {d.name} {' '.join(swapped)}"))
    assert bad.read_text() != text
    r = _lvs(b.layout, d.name, bad, out / "swapped", order)
    assert r.match and not r.clean and r.port_errors == [
        f"schematic {d.name} ({' '.join(swapped)}), declared ({' '.join(order)})"], r.summary()


def test_removed_via_is_caught(small):
    d, b, out, files = small
    lay, cuts, what = via_removed(b)
    assert any("not all connected" in p for p in b.router.check(shapes=b.router.rt.added, cuts=cuts)), what
    r = _lvs(lay, d.name, files["cdl"], out / "novia", core.port_order(d.ports))
    assert not r.match, f"LVS missed the damage ({what}): {r.summary()}"


def test_wire_moved_onto_another_net_is_caught(small):
    d, b, out, files = small
    lay, shapes, what = wire_moved_to_short(b)
    assert any("short" in p for p in b.router.check(shapes=shapes, cuts=b.router.rt.added_cuts)), what
    r = _lvs(lay, d.name, files["cdl"], out / "short", core.port_order(d.ports))
    assert not r.match, f"LVS missed the damage ({what}): {r.summary()}"


def test_netlist_is_written_from_the_description(small):
    d, b, _, files = small
    text = Path(files["cdl"]).read_text()
    sub = text[text.index(f".subckt {d.name} "):]
    for i in d.insts:
        assert f"\nX{i.name} " in sub
    assert "VDD VSS VMID" in sub.splitlines()[0]


def test_netlist_connects_cells_in_their_declared_port_order(small, tmp_path, monkeypatch):
    """Instance lines follow each cell's declared port order, never its schematic's: with
    inv_x1's schematic listing Y before A the instance lines are unchanged, and the port-order
    check of LVS names that schematic in the structure's netlist."""
    from damaged import ports_swapped_library
    d, b, _, _ = small
    good = core.subckt(b)
    lines = {ln.split()[0]: ln.split()[1:-1] for ln in good.splitlines() if ln.startswith("X")}
    for i in (p.inst for p in b.places):
        want = [p if p in core.SUPPLIES else i.conn.get(p, f"nc_{i.name}_{p}") for p in cells.get(i.cell).ports]
        assert lines[f"X{i.name}"] == want, i
    monkeypatch.setattr(cells, "HERE", ports_swapped_library(tmp_path / "lib", "inv_x1", "A", "Y"))
    assert core.subckt(b) == good
    sch = tmp_path / "net.cdl"
    sch.write_text(core.netlist(b))
    lay = tmp_path / "lay.spice"
    lay.write_text(f".subckt {d.name} {' '.join(core.port_order(d.ports))}\n.ends\n")
    assert lvs.port_order_errors(lay, d.name, sch, {d.name: core.port_order(d.ports)}) == [
        "schematic inv_x1 (Y A VDD VSS VMID), declared (A Y VDD VSS VMID)"]


def test_sequential_model_is_edge_triggered():
    from evtrit.bench import sequential
    c = cells.get("dff_x1")
    stim = sequential.stimulus(c)
    got = sequential.model_samples(c, stim, 4.0)
    assert got[0]["Q"] == str(stim[0]["D"])          # Q after edge k is D at edge k
    assert [g["Q"] for g in got] == [str(s["D"]) for s in stim]


@pytest.mark.parametrize("cmd", [["ro", "--cell", "nosuchcell", "--stages", "5"],
                                 ["chain", "--cell", "ls_lo2full", "--taps", "0"],
                                 ["ro", "--cell", "inv_x1", "--stages", "4"],
                                 ["array", "--rows", "0", "--cols", "8"]])
def test_structure_commands_refuse_in_one_line(cmd, tmp_path):
    p = subprocess.run([sys.executable, "-m", "evtrit.cli"] + cmd + ["--out", str(tmp_path / "out")],
                       capture_output=True, text=True)
    assert p.returncode == 2
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("evtrit: error: "), p.stderr
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").iterdir())


def test_structure_lef_reads_in_openroad(small, tmp_path):
    import shutil
    if not shutil.which("openroad"):
        pytest.fail("openroad not on PATH")
    from evtrit import pdk
    d, b, out, files = small
    tcl = tmp_path / "r.tcl"
    tcl.write_text(f"read_lef {pdk.ref_file('sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef')}\n"
                   f"read_lef {files['lef']}\nexit\n")
    p = subprocess.run(["openroad", "-no_init", "-exit", str(tcl)], capture_output=True, text=True)
    o = p.stdout + p.stderr
    assert "created 1 library cells" in o, o
    ours = o[o.index(str(files["lef"])):]
    assert "WARNING" not in ours and "ERROR" not in ours, ours


def _edges(rise_ps, fall_ps):
    def rows(ts):
        out, prev = [], 0.0
        for k, t in enumerate(ts, 1):
            out.append({"tap": k, "node_ps": t, "pin_ps": t + 100, "node_step_ps": t - prev,
                        "pin_step_ps": t - prev})
            prev = t
        return out
    return {"rise": rows(rise_ps), "fall": rows(fall_ps)}


def test_chain_pass_mark_catches_an_edge_still_travelling():
    from evtrit.structures.sim import chain_ok
    good = _edges([5000, 10000, 15000], [5100, 10200, 15300])
    assert chain_ok(good, half_ns=40.0)
    # the rise has not left the last tap when IN falls: the chain bench of a slow ternary chain
    # read the rise still travelling as the fall (a negative step)
    assert not chain_ok(_edges([5000, 10000, 52000], [5100, 10200, 2000]), half_ns=50.0)
    assert not chain_ok(_edges([5000, 10000, 45000], [5100, 10200, 15300]), half_ns=40.0)
    missing = _edges([5000, 10000, 15000], [5100, 10200, 15300])
    missing["fall"][2]["pin_ps"] = None
    assert not chain_ok(missing, half_ns=40.0)
