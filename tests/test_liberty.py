"""Liberty: OpenSTA and OpenROAD read every library and time a path; re-characterization gives
the committed bytes; the characterizer's plan, search and definitions (the independent checker
of every entry is tests/test_libcheck.py)."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from evtrit.charlib import constraints, grid, plan, run
from evtrit.views import liberty

CASES = Path(__file__).parent / "cases"
LIB = liberty.LIB_DIR
COMMITTED = sorted(LIB.glob("evtrit__*.lib"))


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """inv_x1 characterized at tt into a library of its own (about 10 s)."""
    d = tmp_path_factory.mktemp("charlib")
    data = run.characterize("inv_x1", d / "build", corners=("tt",))
    paths = liberty.write_libraries({"inv_x1": data}, d / "lib")
    return d, data, paths[0]


def _sta(tmp: Path, lib: Path, verilog: Path, top: str) -> str:
    if not shutil.which("sta"):
        pytest.fail("OpenSTA (sta) not on PATH")
    script = tmp / f"{lib.stem}_{top}.tcl"
    script.write_text(f"read_liberty {lib}\nread_verilog {verilog}\nlink_design {top}\n"
                      f"read_sdc {CASES / 'sta_path.sdc'}\n"
                      "report_checks -path_delay max -fields {slew cap input_pins} -digits 4\n"
                      "report_checks -path_delay min -digits 4\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                       text=True, timeout=120)
    return p.stdout + p.stderr


def _cells_in(lib: Path) -> set[str]:
    return set(re.findall(r"(?m)^  cell \((\w+)\)", lib.read_text()))


def _check_sta(out: str, cells: list[str]):
    assert not re.search(r"(?im)^(error|warning)", out), out
    assert "data arrival time" in out and "slack" in out, out
    for c in cells:
        assert f"({c})" in out, f"{c} not on the timed path:\n{out}"


def test_sta_reads_fresh_library(fresh, tmp_path):
    _, _, lib = fresh
    _check_sta(_sta(tmp_path, lib, CASES / "sta_inv.v", "sta_inv"), ["inv_x1"])


@pytest.mark.parametrize("lib", COMMITTED, ids=[p.name for p in COMMITTED])
def test_sta_reads_committed_library(lib, tmp_path):
    path_cells = ["inv_x1", "nand2_x1", "nor2_x1", "buf_x4", "inv_x4"]
    if set(path_cells) <= _cells_in(lib):
        _check_sta(_sta(tmp_path, lib, CASES / "sta_path.v", "sta_path"), path_cells)
    else:
        _check_sta(_sta(tmp_path, lib, CASES / "sta_inv.v", "sta_inv"), ["inv_x1"])


def test_committed_libraries_share_one_grid():
    if len(COMMITTED) < 2:
        pytest.fail("no committed libraries")
    grids = [re.findall(r"(?ms)^  (?:lu_table|power_lut)_template.*?^  }", p.read_text()) for p in COMMITTED]
    assert all(g == grids[0] for g in grids[1:])


def test_regeneration_is_identical(fresh, tmp_path):
    """The same data gives the same bytes, and the re-characterized inv_x1 equals the committed
    one (deterministic simulation, fixed precision)."""
    d, data, lib = fresh
    again = liberty.write_libraries({"inv_x1": data}, tmp_path)[0]
    assert again.read_bytes() == lib.read_bytes()
    committed = liberty.lib_path(LIB, "tt_025C_1v80")
    if not committed.exists() or "inv_x1" not in _cells_in(committed):
        pytest.fail("no committed tt library holding inv_x1")
    fresh_cell = liberty.split_library(lib.read_text())[1]["inv_x1"]
    assert liberty.split_library(committed.read_text())[1]["inv_x1"] == fresh_cell


def test_cell_views_cut_from_library(fresh):
    _, _, lib = fresh
    v = liberty.cell_views("inv_x1", lib.parent)
    assert set(v) == {"tt_025C_1v80"}
    assert v["tt_025C_1v80"].startswith("library (evtrit_tt_025C_1v80)")
    assert v["tt_025C_1v80"].count("  cell (") == 1


def test_function_and_arcs_from_model():
    from evtrit import cells
    p = plan.plan(cells.get("inv_x1"))
    assert p["functions"] == {"Y": "!A"}
    assert p["unate"] == {("Y", "A"): "negative_unate"}
    assert plan.boolean(["A", "B"], [("1", "1")], [], [("0", "0"), ("0", "1"), ("1", "0")]) == "A&B"


@pytest.mark.parametrize("lib", COMMITTED, ids=[p.name for p in COMMITTED])
def test_openroad_reads_committed_library(lib, tmp_path):
    if not shutil.which("openroad"):
        pytest.fail("openroad not on PATH")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {lib}\nputs \"EVTRIT_READ [llength [get_lib_cells *]]\"\nexit\n")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and not re.search(r"(?im)^\[?(error|warning)", out), out
    assert f"EVTRIT_READ {len(_cells_in(lib))}" in out, out


# ---- the flip-flop (dff_x1): sequential groups, clk->Q re-simulated, setup/hold search --------
def _pins(body: str) -> dict[str, str]:
    return dict(re.findall(r"(?ms)^    pin \((\w+)\) {(.*?)^    }$", body))


def _rows(group: str, table: str) -> list[list[float]]:
    m = re.search(rf"(?ms){table} \((\w+)\) {{\s*values \((.*?)\);", group)
    assert m, f"no {table}"
    return [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', m.group(2))]


@pytest.mark.parametrize("lib", COMMITTED, ids=[p.name for p in COMMITTED])
def test_dff_sequential_groups(lib):
    cells = liberty.split_library(lib.read_text())[1]
    if "dff_x1" not in cells:
        pytest.fail(f"dff_x1 is not characterized in {lib.name}")
    body = cells["dff_x1"]
    assert re.search(r'(?m)^    ff \(IQ, IQN\) {\s*next_state : "D";\s*clocked_on : "CLK";\s*}', body)
    assert len(re.findall(r"leakage_power \(\)", body)) == 8          # every (D, CLK, Q) state
    pins = _pins(body)
    assert set(pins) == {"CLK", "D", "Q"}
    for p, text in pins.items():
        assert "related_power_pin : VDD;" in text and "related_ground_pin : VSS;" in text
    assert "clock : true;" in pins["CLK"] and "clock : true;" not in pins["D"]
    for p in ("CLK", "D"):
        assert float(re.search(r"(?m)^      capacitance : ([\d.]+);", pins[p]).group(1)) > 0
        assert re.search(r"rise_power \(energy_in\)", pins[p]) and re.search(r"fall_power \(energy_in\)", pins[p])
    q = pins["Q"]
    assert 'function : "IQ";' in q and "max_capacitance :" in q
    arc = re.search(r'(?ms)timing \(\) {\s*related_pin : "CLK";\s*timing_sense : non_unate;\s*'
                    r'timing_type : rising_edge;(.*?)^      }$', q)
    assert arc, "no CLK -> Q rising_edge arc"
    n_s, n_l = len(grid.SLEWS_NS), len(grid.LOADS_X1_PF)
    for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        tab = _rows(arc.group(1), t)
        assert len(tab) == n_s and all(len(r) == n_l for r in tab), t
        assert all(0 < a < b for r in tab for a, b in zip(r, r[1:])), f"{t} not rising with load"
    assert re.search(r'internal_power \(\) {\s*related_pin : "CLK";', q)
    cons = {}
    for kind in ("setup_rising", "hold_rising"):
        g = re.search(rf'(?ms)timing \(\) {{\s*related_pin : "CLK";\s*timing_type : {kind};(.*?)^      }}$',
                      pins["D"])
        assert g, f"no {kind} group on D"
        for t in ("rise_constraint", "fall_constraint"):
            tab = _rows(g.group(1), t)
            n = len(grid.CONSTRAINT_SLEWS_NS)
            assert len(tab) == n and all(len(r) == n for r in tab), (kind, t)
            cons[kind, t] = tab
    # the sampling window of each D transition is not empty: setup + hold > 0 at every point
    for t in ("rise_constraint", "fall_constraint"):
        for rs, rh in zip(cons["setup_rising", t], cons["hold_rising", t]):
            assert all(s + h > 0 for s, h in zip(rs, rh)), (t, rs, rh)


@pytest.mark.parametrize("lib", COMMITTED, ids=[p.name for p in COMMITTED])
def test_sta_times_dff_setup_and_hold(lib, tmp_path):
    if not shutil.which("sta"):
        pytest.fail("OpenSTA (sta) not on PATH")
    script = tmp_path / "dff.tcl"
    script.write_text(f"read_liberty {lib}\nread_verilog {CASES / 'sta_dff.v'}\nlink_design sta_dff\n"
                      f"read_sdc {CASES / 'sta_dff.sdc'}\n"
                      "report_checks -from u1/CLK -to u2/D -path_delay max -digits 4\n"
                      "report_checks -from u1/CLK -to u2/D -path_delay min -digits 4\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                       text=True, timeout=120)
    out = p.stdout + p.stderr
    assert not re.search(r"(?im)^(error|warning)", out), out
    assert "library setup time" in out and "library hold time" in out, out
    assert "(dff_x1)" in out and out.count("slack (MET)") == 2, out


def test_setup_hold_search_finds_the_threshold():
    """The bracketed search on a model flip-flop whose CLK->Q delay grows as 1 + k/(s - s0) and
    which fails (None) at or below s0: the 10% point is s0 + 10 k, found to within SEARCH_NS
    from the passing side."""
    s0 = {"a": 0.1234, "b": -0.3001, "c": 0.0}
    k = {"a": 0.001, "b": 0.004, "c": 0.0001}
    ref = 1e-10

    def delay(p, s):
        return None if s <= s0[p] else ref * (1 + k[p] / (s - s0[p]))
    calls = []

    def trial(seps):
        calls.append(len(seps))
        return {p: delay(p, s) for p, s in seps.items()}
    w = 3.0
    far = {p: delay(p, w) for p in s0}
    limit = {p: v * 1.1 for p, v in far.items()}
    found, untested = constraints.search(trial, list(s0), limit, far, -w, w)
    assert untested == []
    for p in s0:
        exact = s0[p] + k[p] / (limit[p] / ref - 1)
        assert exact <= found[p] <= exact + constraints.SEARCH_NS, (p, found[p], exact)
    assert len(calls) <= 14, calls


# ---- signs: no negative leakage or max_capacitance; a negative internal energy only where the
# physics gives one (README "Liberty"): the edge returns charge that the opposite edge of the same
# arc draws again, so the pair (rise + fall at the same point) is positive --------------------
def _groups(body: str, kind: str) -> list[tuple[str, str, str]]:
    """(pin, related pin or '', group text) of every ``kind`` group of a cell."""
    out = []
    for pin, pb in _pins(body).items():
        for g in re.findall(rf"(?ms)^      {kind} \(\) {{(.*?)^      }}$", pb):
            rel = re.search(r'related_pin : "(\w+)"', g)
            out.append((pin, rel.group(1) if rel else "", g))
    return out


PAIR_FLOOR = 0.01    # rise + fall may fall below 0 by 1% of the larger (a pass gate's pair: ~0)


def sign_errors(text: str) -> list[str]:
    bad = []
    for cell, body in liberty.split_library(text)[1].items():
        for what, v in re.findall(r"(?m)^\s*(cell_leakage_power|value|max_capacitance) : (-?[\d.]+);", body):
            if float(v) < 0:
                bad.append(f"{cell}: {what} {v}")
        for pin, rel, g in _groups(body, "internal_power"):
            tabs = {k: [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', vals)]
                    for k, vals in re.findall(r"(?ms)(\w+_power) \(\w+\) {\s*values \((.*?)\);", g)}
            if set(tabs) != {"rise_power", "fall_power"}:
                bad.append(f"{cell} {pin}<-{rel}: internal_power without both tables")
                continue
            for r_row, f_row in zip(tabs["rise_power"], tabs["fall_power"]):
                for r, f in zip(r_row, f_row):
                    # the pair returns what it draws (a pass gate: about 0) or burns energy
                    if (r < 0 or f < 0) and r + f < -PAIR_FLOOR * max(abs(r), abs(f)):
                        bad.append(f"{cell} {pin}<-{rel or 'own'}: rise {r} + fall {f} < 0")
    return bad


@pytest.mark.parametrize("lib", COMMITTED, ids=[p.name for p in COMMITTED])
def test_signs_of_committed_library(lib):
    assert sign_errors(lib.read_text()) == []


def test_sign_check_catches_negative_entries():
    text = liberty.lib_path(LIB, "tt_025C_1v80").read_text()
    head, cells = liberty.split_library(text)
    for cell, pattern, new in (
            ("inv_x1", r"cell_leakage_power : [\d.]+;", "cell_leakage_power : -0.001000;"),
            ("nand2_x1", r"max_capacitance : [\d.]+;", "max_capacitance : -0.010000;"),
            ("nor2_x1", r'(rise_power \(\w+\) {\s*values \( \\\s*")([\d.]+)', None)):
        body = cells[cell]
        if new is None:   # the first rise_power entry made negative and larger than its fall
            body = re.sub(pattern, lambda m: m.group(1) + "-" + str(float(m.group(2)) * 10), body, count=1)
        else:
            body = re.sub(pattern, new, body, count=1)
        assert body != cells[cell]
        bad = sign_errors(head + body + "}\n")
        assert len(bad) == 1 and bad[0].startswith(cell), bad


# ---- the characterizer's own gates, each with a case just inside and just past -----------------
def test_pass_gate_split_at_its_limits():
    from evtrit.charlib import CharError, power
    lo, hi = power.PASS_SPLIT
    assert power.is_pass_edge(hi + 0.01, "x") is True
    assert power.is_pass_edge(lo - 0.01, "x") is False
    for share in (hi - 0.01, lo + 0.01):
        with pytest.raises(CharError):
            power.is_pass_edge(share, "x")


def test_max_capacitance_clamped_to_the_table():
    from evtrit.charlib.limits import max_capacitance
    loads = (0.001, 0.01, 0.1)
    lim = grid.MAX_TRANSITION_NS

    def timing(row):     # worst transition at the largest slew = ``row``
        return [{"rise_transition": [[0.0] * 3, list(row)], "fall_transition": [[0.0] * 3, [0.0] * 3]}]
    assert max_capacitance(loads, timing([lim * 1.001, 2, 3])) == loads[0]     # past at every load
    m = max_capacitance(loads, timing([lim * 0.999, 2, 3]))
    assert loads[0] < m < loads[1]
    assert max_capacitance(loads, timing([0.1, 0.2, lim * 0.999])) == loads[-1]
    assert loads[1] < max_capacitance(loads, timing([0.1, 0.2, lim * 1.001])) < loads[-1]


def test_load_energy_of_pass_and_supply_edges():
    from evtrit.charlib import power
    c = 10e-15
    assert power.load_energy(c, 0.0, 1.8, 1.8, passing=False) == pytest.approx(c * 1.8 * 1.8)
    assert power.load_energy(c, 1.8, 0.0, 0.0, passing=False) == 0.0
    assert power.load_energy(c, 0.0, 1.8, 1.8, passing=True) == 0.0
    # a ternary fall onto VMID gives the load's charge back to the VMID source
    assert power.load_energy(c, 1.8, 0.9, 0.9, passing=False) == pytest.approx(-c * 0.9 * 0.9)


def test_pair_floor_at_its_limit():
    """A negative entry passes when rise + fall is above -1% of the larger entry, not below."""
    text = liberty.lib_path(LIB, "tt_025C_1v80").read_text()
    head, cells = liberty.split_library(text)
    body = cells["tgate"]
    rp = re.search(r'(?ms)rise_power \(\w+\) {\s*values \( \\\s*"([^"]*)"', body)
    fp = re.search(r'(?ms)fall_power \(\w+\) {\s*values \( \\\s*"([^"]*)"', body)
    f0 = float(fp.group(1).split(",")[0])
    for scale, n_bad in ((1 + 0.9 * PAIR_FLOOR, 0), (1 + 1.1 * PAIR_FLOOR, 1)):
        r0 = -abs(f0) * scale             # rise = -(fall x scale): the pair just inside / past
        row = rp.group(1).split(",")
        row[0] = f"{r0:.6f}"
        b = body[:rp.start(1)] + ",".join(row) + body[rp.end(1):]
        bad = sign_errors(head + b + "}\n")
        assert len(bad) == n_bad, (scale, bad)


def test_settle_criterion_at_its_limit():
    """An output is settled within 1% of its swing: 0.9% short passes, 1.1% short does not
    (a rise and a ternary fall onto VMID)."""
    from evtrit.charlib import power
    for v0, v1 in ((0.0, 1.8), (1.8, 0.9)):
        swing = v1 - v0
        assert power.settled(v1 - 0.9 * power.SETTLE * swing, v0, v1)
        assert not power.settled(v1 - 1.1 * power.SETTLE * swing, v0, v1)
