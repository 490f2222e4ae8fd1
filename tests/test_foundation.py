"""Foundation: the kit's layer map and rules, the template, determinism and the CLI."""
import re
import subprocess
import sys

import pytest

from evtrit import cells, pdk, rules, template as T
from evtrit.geom import Layout


def _magic_stmts():
    txt = pdk.tech_file(pdk.MAGIC_TECH).read_text()
    drc = txt[txt.index("\ndrc\n"):]
    drc = drc[:drc.index("\nend\n")]
    return re.sub(r"\\\n", " ", drc).split("\n")


def magic_value(tag: str) -> set:
    key, _, text = tag.partition("@")
    vals = set()
    for s in _magic_stmts():
        if '"' not in s:
            continue
        body, msg = s.split('"', 1)
        if f"({key})" not in msg or (text and text not in msg):
            continue
        nums = re.findall(r"(?<![\w.])(\d+)(?![\w.])", body)
        kw = body.split()[0] if body.split() else ""
        if not nums or kw.startswith("cif"):
            continue
        vals.add(int(nums[0]) / 1e6 if kw == "area" else int(nums[0] if kw == "edge4way" else nums[-1]) / 1000)
    return vals


def klayout_value(name: str) -> set:
    lines = pdk.tech_file(pdk.KLAYOUT_DRC).read_text().split("\n")
    vals = set()
    for i, ln in enumerate(lines):
        m = re.search(r'\.output\(\s*"([^"]+)"', ln)
        if not m or m.group(1) != name:
            continue
        f = re.findall(r"(\d+\.\d+)", ln[:m.start()])
        if not f:   # the measuring call sits a few lines above (enclosure rules)
            for back in lines[max(0, i - 3):i][::-1]:
                f = re.findall(r"enclosing\([^,]+,\s*(\d+\.\d+)", back)
                if f:
                    break
        if f:
            vals.add(float(f[-1]))
    return vals


@pytest.mark.parametrize("r", [r for r in rules.RULES.values() if r.magic], ids=lambda r: r.name)
def test_rule_agrees_with_magic_deck(r):
    assert magic_value(r.magic) == {r.value}, f"{r.name}: table {r.value}, Magic deck {magic_value(r.magic)}"


@pytest.mark.parametrize("r", [r for r in rules.RULES.values() if r.klayout], ids=lambda r: r.name)
def test_rule_agrees_with_klayout_deck(r):
    assert klayout_value(r.klayout) == {r.value}, f"{r.name}: table {r.value}, KLayout deck {klayout_value(r.klayout)}"


def test_every_deck_rule_is_checked():
    assert all(r.magic or r.klayout or r.source in ("model", "derived") for r in rules.RULES.values())


def test_nwell_2a_recomputed_from_both_decks():
    v = rules.nwell_spacing_different_potential(magic_value("nwell.2a").pop(), klayout_value("nwell.2a").pop())
    assert v == rules.rule("nwell.2a")
    assert T.WELL_VDD_Y0 - T.WELL_VMID_Y1 >= v


def test_layer_map_read_from_kit():
    assert pdk.layer("li1") == (67, 20)
    assert pdk.layer("areaid", "standardc") == (81, 4)
    with pytest.raises(pdk.PdkError):
        pdk.layer("nosuchlayer")


def test_template_numbers():
    assert T.HEIGHT == pytest.approx(16 * 0.34)
    assert T.SITE_NAME != "unithd"
    for c in cells.all_cells():
        b = c.build()
        bnd = [x for x in b.cell.boxes if x.layer == "areaid" and x.purpose == "standardc"]
        assert bnd and bnd[0].y1 == 5440 and (bnd[0].x1 % 460) == 0, c.name


def test_pins_on_track_grid():
    for c in cells.all_cells():
        b = c.build()
        for lb in b.cell.labels:
            if lb.layer == "li1":
                assert (lb.x - 230) % 460 == 0 and (lb.y - 170) % 340 == 0, (c.name, lb.text, lb.x, lb.y)


def test_cell_met2_clear_of_power_grid_vias():
    for c in cells.all_cells():
        assert T.rail_met2_clashes(c.build().cell) == [], c.name


def test_met2_on_a_rail_is_caught():
    import copy
    lay = copy.deepcopy(cells.get("inv_x1").build().cell)
    lay.rect("met2", 0.2, -0.07, 0.6, 0.07)          # a wire over the VSS rail
    lay.rect("met2", 0.2, 5.44 - 0.37, 0.6, 5.44 - 0.23)  # 0.13 um from the VDD rail band
    assert len(T.rail_met2_clashes(lay)) == 2


def test_generation_is_byte_identical(tmp_path):
    for c in cells.all_cells():
        a, b = tmp_path / "a.gds", tmp_path / "b.gds"
        c.build().cell.write_gds(a)
        c.build().cell.write_gds(b)
        assert a.read_bytes() == b.read_bytes(), c.name


def test_lvt_length_and_model_width_limits():
    from evtrit import devices as D
    lay = Layout("x")
    with pytest.raises(ValueError):
        D.mos(lay, "pfet_lvt", 0.5, 3.6, 0.5, l=0.15)
    with pytest.raises(ValueError):
        D.mos(lay, "nfet", 0.5, 2.0, 0.36)


def _cli(*args):
    return subprocess.run([sys.executable, "-m", "evtrit.cli", *args], capture_output=True, text=True)


def test_cli_unknown_cell(tmp_path):
    p = _cli("cell", "nosuch", "--out", str(tmp_path / "o"))
    assert p.returncode == 2 and len(p.stderr.strip().splitlines()) == 1 and "nosuch" in p.stderr
    assert not (tmp_path / "o").exists() or not any((tmp_path / "o").iterdir())


def test_cli_bad_option():
    p = _cli("cell", "inv_x1", "--bogus")
    assert p.returncode == 2 and len(p.stderr.strip().splitlines()) == 1


def test_cli_unwritable(tmp_path):
    f = tmp_path / "file"
    f.write_text("x")
    p = _cli("cell", "inv_x1", "--out", str(f / "sub"))
    assert p.returncode == 2 and len(p.stderr.strip().splitlines()) == 1


def test_cli_cell_views(tmp_path):
    p = _cli("cell", "inv_x1", "--out", str(tmp_path))
    assert p.returncode == 0, p.stderr
    for ext in ("gds", "cdl", "lef", "v"):
        assert (tmp_path / f"inv_x1.{ext}").stat().st_size > 0
    assert not list(tmp_path.glob(".*"))  # no temporary files left behind


def test_row_edge_template():
    """Across a row edge (flipped rows) end caps are poly.2 apart, LVT channels lvtn.9 from the
    neighbour's HVT channels, and every cell has the hvtp strip along both edges, never lvtn."""
    r = rules.rule
    assert T.VMIDP_Y0 - r("poly.8") >= r("poly.2") / 2 - 1e-9
    assert T.HEIGHT - T.P_Y1 - r("poly.8") >= r("poly.2") / 2 - 1e-9
    assert T.LVT_VMIDP_Y0 + T.VMIDP_Y0 >= r("lvtn.9") - 1e-9
    assert (T.HEIGHT - T.LVT_P_Y1) + (T.HEIGHT - T.P_Y1) >= r("lvtn.9") - 1e-9
    e, h = round(T.EDGE_HVTP * 1000), 5440
    for c in cells.all_cells():
        cell = c.build().cell
        w = [x for x in cell.boxes if x.layer == "prBoundary"][0].x1
        hv = cell.on("hvtp")
        for y0, y1 in ((0, e), (h - e, h)):
            assert any(b.x0 == 0 and b.x1 == w and b.y0 <= y0 and b.y1 >= y1 for b in hv), (c.name, y0)
        for b in cell.on("lvtn"):
            assert b.y0 >= e and b.y1 <= h - e, (c.name, b)
        # every drawn gate (poly over diff) keeps its end caps poly.2 / 2 from the row edges
        for b in cell.on("poly"):
            assert b.y0 >= round(r("poly.2") / 2 * 1000) and b.y1 <= h - round(r("poly.2") / 2 * 1000), (c.name, b)


def test_lvt_device_into_the_edge_margin_is_refused():
    from evtrit.cellgen import CellError, Chain, Spec, build
    spec = Spec("x", 8, [Chain("n", 2, ["VSS", "A", "Y"], 0.42),
                         Chain("vdd", 3, ["VDD", "A", "Y"], 1.7, kind="pfet_lvt", l=0.35)], {"A": "input", "Y": "output"})
    with pytest.raises(CellError, match="fingers"):
        build(spec)


@pytest.mark.parametrize("section", ["tt", "ss"])
def test_section_models_give_the_full_sections_values(tmp_path, section):
    """The benches load a section's parameters and continuous models (pdk.spice_models) instead
    of the whole section of the kit's combined library: the three devices our cells use give the
    same printed values, DC and transient, either way."""
    from evtrit.verify import spice
    full = f".lib {pdk.tech_file(pdk.SPICE_LIB)} {section}"
    body = ["XN o i 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15",
            "XP o i vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15",
            "XL o2 o vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35",
            "XN2 o2 o 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
            "C1 o 0 5f", "C2 o2 0 5f", "VDD vdd 0 1.8",
            "VI i 0 PWL(0 0 0.2n 0 0.3n 1.8 2n 1.8 2.1n 0)",
            ".control", "op", "print i(vdd) v(o) v(o2)", "tran 2p 4n",
            "meas tran tf when v(o)=0.9 fall=1", "meas tran tr when v(o2)=0.9 rise=1",
            "meas tran e integ i(vdd) from=0 to=4n", ".endc", ".end"]
    got = []
    for k, lib in enumerate((full, f".include {pdk.spice_models(section)}")):
        deck = "\n".join(["* section models", lib, ".temp 25", ".option method=gear reltol=1e-4 gmin=1e-15"] + body)
        vals, log = spice.run_deck(deck + "\n", tmp_path, f"m{k}")
        got.append(vals)
    assert got[0] and got[0] == got[1], (got[0], got[1])
