"""Every checker catches the damage it exists for, and refuses the tools' silent failures."""
import itertools
import os
import re
from pathlib import Path

import pytest
from damaged import li_spacing_cut, only_contact_removed, vmid_well_merged

from evtrit import cells
from evtrit.flow import in_context
from evtrit.cellgen import Built
from evtrit.verify import extract, klayout_drc, lvs, magic_drc
from evtrit.verify.run import ToolError

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"


def _ctx(lay, tmp):
    b = cells.get("inv_x1").build()
    dam = Built(lay, b.spec, b.pin_shapes, b.obs, b.devices)
    ctx = in_context(dam)
    g = tmp / f"{ctx.name}.gds"
    ctx.write_gds(g)
    return g, ctx.name


def test_drc_reports_spacing_cut(tmp_path):
    g, top = _ctx(li_spacing_cut(), tmp_path)
    m = magic_drc.drc(g, top, tmp_path / "m")
    k = klayout_drc.drc(g, top, tmp_path / "k")
    assert "li.3" in m.by_rule, m.summary()
    assert "li.3" in k.by_rule, k.summary()


def test_good_cell_is_clean(tmp_path):
    g, top = _ctx(cells.get("inv_x1").build().cell, tmp_path)
    assert magic_drc.drc(g, top, tmp_path / "m").clean
    assert klayout_drc.drc(g, top, tmp_path / "k").clean


def test_lvs_catches_removed_contact(tmp_path):
    lay = only_contact_removed()
    g = tmp_path / "inv_x1.gds"
    lay.write_gds(g)
    ex = extract.extract(g, "inv_x1", tmp_path / "e", parasitics=False)
    r = lvs.lvs(ex.lvs_spice, "inv_x1", cells.get("inv_x1").cdl, "inv_x1", tmp_path / "l")
    assert not r.clean and not r.port_errors, r.summary()


@pytest.fixture(scope="module")
def inv_ext(tmp_path_factory):
    d = tmp_path_factory.mktemp("inv")
    g = d / "inv_x1.gds"
    cells.get("inv_x1").build().cell.write_gds(g)
    return extract.extract(g, "inv_x1", d / "e"), d


def test_lvs_catches_swapped_schematic(inv_ext):
    ex, d = inv_ext
    r = lvs.lvs(ex.lvs_spice, "inv_x1", CASES / "inv_x1_swapped.cdl", "inv_x1", d / "swap")
    assert not r.clean and not r.match, r.summary()


def test_lvs_property_errors_are_failures(inv_ext):
    ex, d = inv_ext
    r = lvs.lvs(ex.lvs_spice, "inv_x1", CASES / "inv_x1_wrong_w.cdl", "inv_x1", d / "w")
    assert r.property_errors and not r.clean, r.summary()


def test_lvs_good_schematic_matches(inv_ext):
    ex, d = inv_ext
    r = lvs.lvs(ex.lvs_spice, "inv_x1", cells.get("inv_x1").cdl, "inv_x1", d / "ok")
    assert r.clean and not r.port_errors, r.summary()
    # the layout's ports come out of Magic in the declared order (the labels' order)
    assert ex.ports == cells.get("inv_x1").ports


def _from_layout(text: str, keep_areas_on: int | None) -> str:
    """The extraction as a schematic, its header, device numbers and diffusion areas removed but
    for the areas of device ``keep_areas_on`` (none: no mark left)."""
    out, k = [], 0
    for ln in text.splitlines():
        if ln.startswith("* NGSPICE"):
            ln = "* inv_x1"
        if "sky130_fd_pr__" in ln:
            name, rest = ln.split(" ", 1)
            if k != keep_areas_on:
                rest = re.sub(r"\s(ad|as|pd|ps)=\S+", "", rest)
            ln, k = f"XM{k} {rest}", k + 1
        out.append(ln)
    return "\n".join(out) + "\n"


def test_lvs_refuses_a_schematic_taken_from_the_layout(inv_ext):
    """LVS of the layout against its own extraction: netgen matches it uniquely, so a clean LVS
    also needs a schematic free of an extraction's marks. The extraction as it is, and with one
    device's diffusion areas left, both fail; with no mark left netgen's match stands (the limit
    that README states: no check can tell a netlist's origin once every mark is gone)."""
    ex, d = inv_ext
    text = ex.lvs_spice.read_text()
    for name, sch_text, marked in (("as_extracted", text, True), ("one_mark", _from_layout(text, 0), True),
                                   ("one_mark_other", _from_layout(text, 1), True),
                                   ("no_mark", _from_layout(text, None), False)):
        sch = d / f"{name}.cdl"
        sch.write_text(sch_text)
        r = lvs.lvs(ex.lvs_spice, "inv_x1", sch, "inv_x1", d / name)
        assert r.match and r.unique and not r.port_errors, (name, r.summary())
        assert bool(r.extraction_marks) == marked and r.clean == (not marked), (name, r.summary())
        if marked:
            assert "the schematic is an extraction" in r.summary(), r.summary()


def test_extraction_holds_r_and_c(inv_ext):
    ex, d = inv_ext
    assert ex.n_res > 0 and ex.n_cap > 0


def test_extraction_guard_refuses_netlist_without_parasitics():
    with pytest.raises(ToolError):
        extract.check_parasitics(CASES / "no_parasitics.spice", "inv_x1")


def test_extraction_is_the_same_bytes_wherever_it_runs(tmp_path, monkeypatch):
    """Magic's node capacitances follow its memory layout (verify/run.py, magic_fixed): the same
    layout extracted from work folders of different path lengths, by a caller with a different
    environment, gives the same parasitic netlist, byte for byte (sti_subrail: the cell whose
    extraction differed in one printed capacitance about one run in twenty, and in the Liberty)."""
    g = tmp_path / "sti_subrail.gds"
    cells.get("sti_subrail").build().cell.write_gds(g)
    a = extract.extract(g, "sti_subrail", tmp_path / "a")
    monkeypatch.setenv("EVTRIT_UNUSED_PADDING", "x" * 3000)
    b = extract.extract(g, "sti_subrail", tmp_path / ("b" * 120) / "deeper" / "still")
    assert a.pex_spice.read_bytes() == b.pex_spice.read_bytes()
    assert a.lvs_spice.read_bytes() == b.lvs_spice.read_bytes()


def test_magic_runs_at_fixed_addresses_in_a_private_folder(tmp_path, monkeypatch):
    """The conditions of magic_fixed: no address randomization, the kit's variables alone, a
    folder of one path length, and a script with no absolute path of the caller's."""
    from evtrit.verify import run as R
    seen = {}

    def fake(cmd, cwd, log, env=None, **kw):
        seen.update(cmd=cmd, cwd=cwd, env=env, script=(cwd / "run.tcl").read_text(),
                    files=sorted(f.name for f in cwd.iterdir()))
        (cwd / "inv_x1.lvs.spice").write_text(".subckt inv_x1 A Y VDD VSS VMID\n.ends\n")
        (cwd / log).write_text("EVTRIT_END\n")
        return "EVTRIT_END\n"
    monkeypatch.setattr(R, "run", fake)
    monkeypatch.setenv("EVTRIT_UNUSED_PADDING", "x")
    g = tmp_path / "inv_x1.gds"
    cells.get("inv_x1").build().cell.write_gds(g)
    ex = extract.extract(g, "inv_x1", tmp_path / "work", parasitics=False)
    assert seen["cmd"][:3] == ["setarch", os.uname().machine, "-R"]
    assert set(seen["env"]) == {"PATH", "HOME", "PDK_ROOT", "PDK"} and seen["env"]["HOME"] == str(seen["cwd"])
    assert re.fullmatch(r"/tmp/evtrit-magic-[^/]{8}", str(seen["cwd"])), seen["cwd"]
    assert str(tmp_path) not in seen["script"] and "gds read layout.gds" in seen["script"]
    assert seen["files"] == ["layout.gds", "run.tcl"]
    assert ex.lvs_spice == (tmp_path / "work" / "inv_x1.lvs.spice").resolve() and ex.lvs_spice.exists()
    assert not seen["cwd"].exists()                     # the private folder is gone after the run


def test_klayout_guard_refuses_run_without_feol_beol(tmp_path):
    g, top = _ctx(li_spacing_cut(), tmp_path)
    with pytest.raises(ToolError):
        klayout_drc.drc(g, top, tmp_path / "k0", feol=False, beol=False)


def test_lvs_catches_vmid_well_merged_into_vdd_well(tmp_path):
    lay = vmid_well_merged()
    g = tmp_path / "inv_x1.gds"
    lay.write_gds(g)
    ex = extract.extract(g, "inv_x1", tmp_path / "e", parasitics=False)
    r = lvs.lvs(ex.lvs_spice, "inv_x1", cells.get("inv_x1").cdl, "inv_x1", tmp_path / "l")
    assert not r.clean and not r.match, r.summary()   # the merged well also takes VMID's port


def test_lvs_catches_asymmetric_inputs_swapped(tmp_path):
    from damaged import inputs_swapped_cdl
    c = cells.get("iso_clamplo")
    g = tmp_path / "iso_clamplo.gds"
    c.build().cell.write_gds(g)
    ex = extract.extract(g, "iso_clamplo", tmp_path / "e", parasitics=False)
    assert lvs.lvs(ex.lvs_spice, "iso_clamplo", c.cdl, "iso_clamplo", tmp_path / "good").clean
    bad = tmp_path / "iso_clamplo_swapped.cdl"
    bad.write_text(inputs_swapped_cdl(c.cdl.read_text(), "A", "EN"))
    assert bad.read_text() != c.cdl.read_text()
    r = lvs.lvs(ex.lvs_spice, "iso_clamplo", bad, "iso_clamplo", tmp_path / "bad")
    assert not r.clean, r.summary()


# ---- port order: netgen pairs ports by name; the order is checked against the declared one ---------
PORT_CASE = Path(os.environ.get("EVTRIT_LVS_PORT_CASE", FIXTURES / "c-lvs-port-order"))


def _device_lines(text: str) -> list[str]:
    return [ln for ln in text.splitlines() if ln.startswith("X")]


@pytest.mark.parametrize("name", ["iso_clamplo", "nand2_x1", "inv_x1", "tclamp0"])
def test_lvs_port_order_case_caught(name, tmp_path):
    """The shared case: the cell's schematic with two ports swapped in its .subckt line and its
    device lines unchanged. The cell LVS fails it on the port order alone (netgen matches), and
    passes the cell's own schematic."""
    c = cells.get(name)
    bad = PORT_CASE / f"{name}.ports_swapped.cdl"
    # the case is what it says: the same ports in another order, the same devices
    got = extract.subckt_ports(bad, name)
    assert got != c.ports and sorted(got) == sorted(c.ports)
    assert _device_lines(bad.read_text()) == _device_lines(c.cdl.read_text())
    g = tmp_path / f"{name}.gds"
    c.build().cell.write_gds(g)
    ex = extract.extract(g, name, tmp_path / "e", parasitics=False)
    good = lvs.lvs(ex.lvs_spice, name, c.cdl, name, tmp_path / "good")
    assert good.clean, good.summary()
    r = lvs.lvs(ex.lvs_spice, name, bad, name, tmp_path / "bad")
    assert not r.clean and "FAIL" in r.summary() and "port order" in r.summary(), r.summary()
    assert r.match and r.port_errors == [f"schematic {name} ({' '.join(got)}), declared ({' '.join(c.ports)})"]


def _with_ports(text: str, name: str, ports: list[str]) -> str:
    return re.sub(rf"(?im)^\.subckt\s+{name}\s.*$", f".subckt {name} {' '.join(ports)}", text, count=1)


def _orders(ports: list[str]):
    """Every other order or set of ports a schematic's .subckt line could hold: each two ports
    swapped, each port moved to the end, a port dropped, a port added."""
    for i, j in itertools.combinations(range(len(ports)), 2):
        q = list(ports)
        q[i], q[j] = q[j], q[i]
        yield f"{ports[i]}<->{ports[j]}", q
    for i in range(len(ports) - 1):
        yield f"{ports[i]} last", ports[:i] + ports[i + 1:] + [ports[i]]
    for i in range(len(ports)):
        yield f"{ports[i]} dropped", ports[:i] + ports[i + 1:]
    yield "extra port", ports + ["NC"]


@pytest.mark.parametrize("name", [c.name for c in cells.all_cells()])
def test_port_order_damage_caught(name, tmp_path):
    """Every cell: its schematic with every other port order or set (see _orders), and its layout
    with its labels in another order, each differs from the declared order; the cell's own
    schematic and layout order do not."""
    c = cells.get(name)
    text = c.cdl.read_text()
    lay = tmp_path / "layout.spice"
    lay.write_text(f".subckt {name} {' '.join(c.ports)}\n.ends\n")
    assert lvs.port_order_errors(lay, name, c.cdl) == []
    for what, q in _orders(c.ports):
        sch = tmp_path / "sch.cdl"
        sch.write_text(_with_ports(text, name, q))
        errs = lvs.port_order_errors(lay, name, sch)
        assert len(errs) == 1 and errs[0].startswith(f"schematic {name} "), (what, errs)
    rev = list(reversed(c.ports))
    lay.write_text(f".subckt {name} {' '.join(rev)}\n.ends\n")
    assert lvs.port_order_errors(lay, name, c.cdl) == [f"layout {name} ({' '.join(rev)}), declared ({' '.join(c.ports)})"]


def test_layout_port_order_is_the_label_order(tmp_path):
    """A cell drawn with its labels in another order extracts with its ports in that order, and
    the cell LVS fails it on the layout's port order against its own schematic."""
    import copy
    c = cells.get("iso_clamplo")
    lay = copy.deepcopy(c.build().cell)
    lay.ports = tuple(reversed(c.ports))
    g = tmp_path / "iso_clamplo.gds"
    lay.write_gds(g)
    ex = extract.extract(g, "iso_clamplo", tmp_path / "e", parasitics=False)
    assert ex.ports == list(lay.ports)
    r = lvs.lvs(ex.lvs_spice, "iso_clamplo", c.cdl, "iso_clamplo", tmp_path / "l")
    assert r.match and not r.clean and r.port_errors and r.port_errors[0].startswith("layout "), r.summary()


def _alternate_spiceinit(folder, texts, n):
    from evtrit.verify.run import put_spiceinit
    for i in range(n):
        put_spiceinit(Path(folder), texts[i % 2])


def test_spiceinit_is_never_read_cut_short(tmp_path):
    """A run that starts while another run's settings are being written reads them whole: a
    process rewrites a folder's .spiceinit 3000 times between two texts while this one reads it
    20000 times; every read is one of the two texts (a file truncated and then written is read
    empty now and then)."""
    import multiprocessing
    from evtrit.verify.run import SPICEINIT, SPICEINIT_LARGE, put_spiceinit
    texts = (SPICEINIT, SPICEINIT_LARGE)
    put_spiceinit(tmp_path, texts[0])
    w = multiprocessing.get_context("fork").Process(target=_alternate_spiceinit, args=(str(tmp_path), texts, 3000))
    w.start()
    bad = []
    for _ in range(20000):
        t = (tmp_path / ".spiceinit").read_text()
        if t not in texts:
            bad.append(t)
    w.join()
    assert w.exitcode == 0 and not bad, f"{len(bad)} reads cut short, e.g. {bad[:1]!r}"
    assert sorted(f.name for f in tmp_path.iterdir()) == [".spiceinit"]      # no temporary file left
