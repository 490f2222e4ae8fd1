"""Every numeric gate of the landing check at its edge, fed with small synthetic inputs: a case
just past the limit fails and one just inside passes, on each side where the gate has two; a
gate over several corners, states, rows or terms gets a planted case where one item alone is
just past the limit while the others pass (spec, Honest figures).

The gates live where the checks use them: decoding windows and the pass marks in
bench/levels.py, the ternary verdict in bench/ternary.py, a cell's verdict over its checks and
corners in flow.py, the structures' marks in structures/sim.py, the block's timing verdict in
block.py, the committed views in landing.py. DRC and LVS limits: tests/test_signoff_edges.py;
the Liberty tolerances: tests/test_libcheck.py.
"""
from __future__ import annotations

import dataclasses
import shutil

import pytest

from evtrit import block, cells, flow, landing
from evtrit.bench import levels, ternary
from evtrit.bench.logic import SimResult
from evtrit.structures import sim as ssim
from evtrit.verify import spice

CORNERS = [spice.corner("tt"), spice.corner("ss")]
MV = 1e-3


# ---- decoding windows -------------------------------------------------------------------------
@pytest.mark.parametrize("cor", CORNERS, ids=lambda c: c.name)
def test_ternary_windows_at_their_edges(cor):
    vdd, d = cor.vdd, MV
    lo, hi, mid = levels.TERN_LO * vdd, levels.TERN_HI * vdd, levels.TERN_MID * vdd
    cases = {lo - d: "T", lo + d: "X", hi - d: "X", hi + d: "1",
             vdd / 2 + mid - d: "0", vdd / 2 + mid + d: "X", vdd / 2 - mid + d: "0", vdd / 2 - mid - d: "X"}
    assert {v: levels.ternary(v, vdd) for v in cases} == cases


@pytest.mark.parametrize("cor", CORNERS, ids=lambda c: c.name)
def test_binary_windows_at_their_edges(cor):
    vdd, d = cor.vdd, MV
    lo, hi = levels.BIN_LO * vdd, levels.BIN_HI * vdd
    cases = {lo - d: "0", lo + d: "X", hi - d: "X", hi + d: "1"}
    assert {v: levels.binary(v, vdd) for v in cases} == cases


# ---- the pass marks ---------------------------------------------------------------------------
@pytest.mark.parametrize("state", ["T", "0", "1"])
def test_noise_margin_one_state_at_the_mark(state):
    """Each state's margin alone at 9.9 % fails (naming that state) while the others hold 20 %;
    at 10.1 % it passes."""
    good = {"T": 0.2, "0": 0.2, "1": 0.2}
    assert levels.nm_failing({**good, state: 0.099}) == [state]
    assert levels.nm_failing({**good, state: 0.101}) == []
    assert levels.nm_failing({}) == ["none"]


@pytest.mark.parametrize("sign", [+1, -1], ids=["above", "below"])
def test_state0_at_its_mark(sign):
    vm = 0.9
    assert levels.state0_ok([vm + sign * 9.50 * MV], vm)
    assert not levels.state0_ok([vm + sign * 9.52 * MV], vm)
    # one row of several just past the mark
    assert not levels.state0_ok([vm, vm + 1 * MV, vm + sign * 9.52 * MV, vm - 2 * MV], vm)


@pytest.mark.parametrize("cor", CORNERS, ids=lambda c: c.name)
def test_full_swing_at_each_rail(cor):
    vdd, m = cor.vdd, levels.FULL_SWING_MV * MV
    assert levels.full_swing_ok(m - 0.1 * MV, vdd - m + 0.1 * MV, vdd)
    assert not levels.full_swing_ok(m + 0.1 * MV, vdd, vdd)          # low rail missed
    assert not levels.full_swing_ok(0.0, vdd - m - 0.1 * MV, vdd)    # high rail missed


# ---- the ternary verdict from measured values (bench/ternary.verdict) -------------------------
def _truth(c, cor, s0_off_mv=0.0, lo=0.0, hi=None):
    """A passing truth record of a one-input ternary cell: T -> hi, 0 -> VMID (+ s0_off_mv), 1 -> lo."""
    hi = cor.vdd if hi is None else hi
    rows = []
    for v, e, volt in (("T", "1", hi), ("0", "0", cor.vmid + s0_off_mv * MV), ("1", "T", lo)):
        rows.append({"in": {"A": v}, "expect": {"Y": e}, "got": {"Y": e}, "volts": {"Y": volt}, "ok": True})
    return SimResult(c.name, cor.name, True, "3/3 input values match the Verilog model", rows)


def _dc(nm=None):
    return {"kind": "sti", "sweep": "up", "nm_frac": nm if nm is not None else {"T": 0.2, "0": 0.2, "1": 0.2}}


@pytest.mark.parametrize("cor", CORNERS, ids=lambda c: c.name)
def test_ternary_verdict_at_each_mark(cor):
    c = cells.get("sti_subrail")
    assert ternary.verdict(c, cor, _truth(c, cor), _dc()).ok
    assert ternary.verdict(c, cor, _truth(c, cor, 9.50), _dc()).ok
    assert not ternary.verdict(c, cor, _truth(c, cor, 9.52), _dc()).ok
    assert not ternary.verdict(c, cor, _truth(c, cor, -9.52), _dc()).ok
    r = ternary.verdict(c, cor, _truth(c, cor), _dc({"T": 0.2, "0": 0.099, "1": 0.2}))
    assert not r.ok and "BELOW" in r.detail and ": 0" in r.detail
    assert ternary.verdict(c, cor, _truth(c, cor), _dc({"T": 0.101, "0": 0.101, "1": 0.101})).ok
    bad = _truth(c, cor)
    bad.ok = False
    assert not ternary.verdict(c, cor, bad, _dc()).ok


def test_shifter_verdict_at_each_rail():
    c, cor = cells.get("ls_lo2full"), CORNERS[0]
    m = levels.FULL_SWING_MV * MV

    def rows(lo, hi):
        return SimResult(c.name, cor.name, True, "ok", [
            {"in": {"A": "0"}, "expect": {"Y": "0"}, "got": {"Y": "0"}, "volts": {"Y": lo}, "ok": True},
            {"in": {"A": "1"}, "expect": {"Y": "1"}, "got": {"Y": "1"}, "volts": {"Y": hi}, "ok": True}])
    dc = {"kind": "two", "sweep": "up", "nm_frac": {"0": 0.3, "1": 0.3}}
    assert ternary.verdict(c, cor, rows(m - 0.1 * MV, cor.vdd - m + 0.1 * MV), dc).ok
    assert not ternary.verdict(c, cor, rows(m + 0.1 * MV, cor.vdd), dc).ok
    assert not ternary.verdict(c, cor, rows(0.0, cor.vdd - m - 0.1 * MV), dc).ok


@pytest.mark.parametrize("name", ["ls_lo2full", "ls_hi2full", "ls_dcvs"])
def test_shifter_driven_from_full_swing_inputs_alone_fails(name):
    """A shifter at full swing passes when its definition drives a sub-rail input, and fails when
    every input swings VSS..VDD (its sub-rail levels lost: tested as a buffer); the note names
    the levels driven."""
    c, cor = cells.get(name), CORNERS[0]
    rows = SimResult(c.name, cor.name, True, "ok", [
        {"in": {}, "expect": {"Y": "0"}, "got": {"Y": "0"}, "volts": {"Y": 0.0}, "ok": True},
        {"in": {}, "expect": {"Y": "1"}, "got": {"Y": "1"}, "volts": {"Y": cor.vdd}, "ok": True}])
    dc = {"kind": "two", "sweep": "up", "nm_frac": {"0": 0.3, "1": 0.3}}
    good = ternary.verdict(c, cor, rows, dc)
    assert good.ok and f"from A at {'..'.join(c.levels('A'))}" in good.detail, good.detail
    lost = ternary.verdict(dataclasses.replace(c, pin_rails={}), cor, rows, dc)
    assert not lost.ok and "from A at VSS..VDD" in lost.detail and "NO sub-rail input" in lost.detail


def test_clamp_follow_error_at_its_mark():
    c, cor = cells.get("tclamp0"), CORNERS[0]
    m = levels.FULL_SWING_MV * MV
    ok = SimResult(c.name, cor.name, True, "ok", [])
    assert ternary.verdict(c, cor, ok, {"kind": "pass", "max_follow_error_V": m - 0.1 * MV}).ok
    assert not ternary.verdict(c, cor, ok, {"kind": "pass", "max_follow_error_V": m + 0.1 * MV}).ok


# ---- a cell's verdict over its checks and corners (flow.failing) ------------------------------
def _cell_rec():
    return {"levels": {"problems": []}, "drc_magic": {"count": 0}, "drc_klayout": {"count": 0},
            "lvs": {"clean": True}, "sim": {c.name: {"ok": True} for c in CORNERS}}


@pytest.mark.parametrize("term", ["levels", "missing levels", "drc_magic", "drc_klayout", "lvs", "sim tt_025C_1v80",
                                  "sim ss_100C_1v60", "missing ss_100C_1v60"])
def test_cell_verdict_one_term_failing(term):
    names = [c.name for c in CORNERS]
    rec = _cell_rec()
    assert flow.failing(rec, names) == []
    if term == "levels":
        rec["levels"]["problems"] = ["x A: levels VSS,VDD in the cell definition, VSS,VMID in the schematic"]
    elif term == "missing levels":
        del rec["levels"]
        term = "levels"
    elif term.startswith("drc"):
        rec[term]["count"] = 1
    elif term == "lvs":
        rec["lvs"]["clean"] = False
    elif term.startswith("sim"):
        rec["sim"][term.split()[1]]["ok"] = False
    else:
        del rec["sim"][term.split()[1]]
    want = "sim " + term.split()[1] if term.startswith("missing") else term
    assert flow.failing(rec, names) == [want]


# ---- rings, chains, the array (structures/sim.py) ---------------------------------------------
@pytest.mark.parametrize("cor", CORNERS, ids=lambda c: c.name)
def test_ring_rail_to_rail_at_its_marks(cor):
    vdd, lo, hi = cor.vdd, ssim.RAIL_LO * cor.vdd, ssim.RAIL_HI * cor.vdd
    assert ssim.rail_to_rail(40.0, lo - MV, hi + MV, vdd)
    assert not ssim.rail_to_rail(40.0, lo + MV, hi + MV, vdd)      # the low mark missed
    assert not ssim.rail_to_rail(40.0, lo - MV, hi - MV, vdd)      # the high mark missed
    assert not ssim.rail_to_rail(None, 0.0, vdd, vdd)               # no period: not oscillating
    assert not ssim.rail_to_rail(40.0, None, vdd, vdd)


def _div(errors):
    """Divided outputs k = 1.. of a 40 MHz ring, each off its ring / 2^k by the given fraction
    (None: it did not toggle in the run)."""
    f = 40.0
    return [{"k": k, "f_MHz": None if e is None else f / 2 ** k * (1 + e), "f_expected_MHz": f / 2 ** k}
            for k, e in enumerate(errors, 1)]


@pytest.mark.parametrize("which", [0, 1, 2], ids=["c1", "c2", "c3"])
@pytest.mark.parametrize("sign", [+1, -1], ids=["fast", "slow"])
def test_divider_ratio_at_its_tolerance(sign, which):
    t = ssim.DIVIDER_TOL
    inside, past, missing = ([0.0] * 3 for _ in range(3))
    inside[which], past[which], missing[which] = sign * (t - 0.001), sign * (t + 0.001), None
    assert ssim.divider_ok(_div(inside))
    assert not ssim.divider_ok(_div(past))          # one divider of three just past, the rest exact
    assert not ssim.divider_ok(_div(missing))       # one divider of three not toggling in the run
    assert not ssim.divider_ok([])


def _out(e=0.0, lo=0.0, hi=1.8):
    f = 40.0 / 8
    return {"k": 3, "node": "OUT", "f_MHz": None if e is None else f * (1 + e), "f_expected_MHz": f,
            "vmin": lo, "vmax": hi}


@pytest.mark.parametrize("cor", CORNERS, ids=lambda c: c.name)
def test_out_pin_at_its_marks(cor):
    vdd, t = cor.vdd, ssim.DIVIDER_TOL
    lo, hi = ssim.RAIL_LO * vdd, ssim.RAIL_HI * vdd
    assert ssim.out_ok(_out(0.0, lo - MV, hi + MV), vdd)
    for e in (t - 0.001, -(t - 0.001)):
        assert ssim.out_ok(_out(e, 0.0, vdd), vdd)
    for e in (t + 0.001, -(t + 0.001), None):
        assert not ssim.out_ok(_out(e, 0.0, vdd), vdd)
    assert not ssim.out_ok(_out(0.0, lo + MV, vdd), vdd)           # OUT does not fall to the low mark
    assert not ssim.out_ok(_out(0.0, 0.0, hi - MV), vdd)           # nor rise to the high one


def test_divided_output_period_is_its_last_full_period(tmp_path):
    """A divided output that starts with a partial half period (the counter's power-up state) and
    an early glitch: the crossings after settling, of which the bench takes the last full period."""
    half = 10.0     # ns
    pts = [(0.0, 0.0), (2.0, 0.0), (2.1, 1.8), (2.4, 1.8), (2.5, 0.0)]    # a glitch after settling (1 ns)
    t, v = 6.0, 0.0                                                        # then a partial half period
    while t < 60:
        pts += [(t, v), (t + 0.1, 1.8 - v)]
        v = 1.8 - v
        t += half
    f = tmp_path / "w.txt"
    f.write_text("\n".join(f"{a * 1e-9:.6e} {b:.6e} {a * 1e-9:.6e} {1.8 - b:.6e}" for a, b in pts) + "\n")
    cr = ssim._crossings(f, 2, 0.9, 1e-9)
    assert cr[0] == cr[1] and len(cr[0]) == 2 + 6
    assert cr[0][-1] - cr[0][-3] == pytest.approx(2 * half * 1e-9)
    assert cr[0][2] - cr[0][0] != pytest.approx(2 * half * 1e-9)          # the first three are not a period
    assert ssim._crossings(f, 2, 0.9, 60e-9) == [[], []]


@pytest.mark.parametrize("k", [1, 2, 3, 7])
def test_ring_run_holds_the_last_divider_period(k):
    p = 10.0
    ts, T = ssim.ring_time_ns(p, k, "ternary")
    assert ts >= ssim.SETTLE_PERIODS * p
    # from whichever edge comes first, the third crossing of c_k: half a period of c_k plus one
    assert T - ts >= 1.5 * 2 ** k * p + p


def test_ring_too_short_is_run_again_longer(monkeypatch):
    runs = []

    def fake(d, ext, corner, workdir, ts, T):
        runs.append(T)
        done = len(runs) == 2
        return {"f_MHz": 40.0, "divided": [{"f_MHz": 20.0}, {"f_MHz": 10.0 if done else None}],
                "out": {"f_MHz": 10.0 if done else None}}
    monkeypatch.setattr(ssim, "_ring_run", fake)
    monkeypatch.setattr("evtrit.structures.designs.loop_period_ns", lambda *a: 10.0)
    d = type("D", (), {"meta": {"ternary": True, "dividers": 2, "loop": []}, "insts": []})()
    res = ssim.ring(d, None, CORNERS[0], None)
    ts, T = ssim.ring_time_ns(10.0, 2, "ternary")
    assert runs == [T, ts + 2 * (T - ts)] and res["runs"] == 2
    runs.clear()
    monkeypatch.setattr(ssim, "_ring_run", lambda *a: runs.append(a[-1]) or
                        {"f_MHz": 40.0, "divided": [{"f_MHz": None}], "out": {"f_MHz": None}})
    assert ssim.ring(d, None, CORNERS[0], None)["runs"] == ssim.RERUNS + 1 == len(runs)   # by count


def _edges(rise_ps, fall_ps):
    def rows(ts):
        out, prev = [], 0.0
        for k, t in enumerate(ts, 1):
            out.append({"tap": k, "node_ps": t, "pin_ps": t + 50, "node_step_ps": t - prev, "pin_step_ps": t - prev})
            prev = t
        return out
    return {"rise": rows(rise_ps), "fall": rows(fall_ps)}


def test_chain_edge_separation_at_its_limit():
    """The rise must leave the last tap (its pin, 50 ps after the node here) EDGE_GAP_NS before
    IN falls: 1 ps inside passes, 1 ps past fails."""
    half = 40.0
    end = (half - ssim.EDGE_GAP_NS) * 1e3 - 50
    assert ssim.chain_ok(_edges([5000, 10000, end - 1], [5100, 10200, 15300]), half)
    assert not ssim.chain_ok(_edges([5000, 10000, end + 1], [5100, 10200, 15300]), half)


@pytest.mark.parametrize("key", ["node_ps", "pin_ps", "node_step_ps", "pin_step_ps"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_chain_one_crossing_missing_or_out_of_order(edge, key):
    e = _edges([5000, 10000, 15000], [5100, 10200, 15300])
    assert ssim.chain_ok(e, 40.0)
    e[edge][1][key] = None
    assert not ssim.chain_ok(e, 40.0)
    e[edge][1][key] = -1.0
    assert not ssim.chain_ok(e, 40.0)


@pytest.mark.parametrize("cor", CORNERS, ids=lambda c: c.name)
def test_array_output_against_the_model(cor):
    """Every vector's OUT decoded through the windows equals the model; one vector alone 1 mV
    past its window fails, 1 mV inside passes; a vector without a level fails."""
    vdd = cor.vdd
    vecs = [{"expect": e} for e in ("T", "0", "1", "0")]
    inside = [levels.TERN_LO * vdd - MV, vdd / 2 + levels.TERN_MID * vdd - MV, levels.TERN_HI * vdd + MV, vdd / 2]
    assert ssim.array_dc_ok([dict(v) for v in vecs], inside, vdd, True)
    for k, v in ((0, levels.TERN_LO * vdd + MV), (1, vdd / 2 + levels.TERN_MID * vdd + MV),
                 (2, levels.TERN_HI * vdd - MV), (3, None)):
        past = list(inside)
        past[k] = v
        got = [dict(x) for x in vecs]
        assert not ssim.array_dc_ok(got, past, vdd, True)
        assert [x["ok"] for x in got] == [i != k for i in range(4)]
    bvecs = [{"expect": "0"}, {"expect": "1"}]
    assert ssim.array_dc_ok([dict(v) for v in bvecs], [levels.BIN_LO * vdd - MV, levels.BIN_HI * vdd + MV], vdd, False)
    assert not ssim.array_dc_ok([dict(v) for v in bvecs], [levels.BIN_LO * vdd + MV, levels.BIN_HI * vdd + MV], vdd, False)


# ---- the block's timing verdict (block.sta_failing) and OpenSTA at a 1 ps edge ----------------
@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("kind,key", [("setup", "wns_max"), ("hold", "wns_min")])
def test_sta_verdict_one_corner_one_ps_short(corner, kind, key):
    good = {c: {"wns_max": 0.0, "wns_min": 0.001} for c in ("tt", "ss")}
    assert block.sta_failing(good) == []
    bad = {c: dict(v) for c, v in good.items()}
    bad[corner][key] = -0.001
    assert block.sta_failing(bad) == [f"{corner} {kind}"]
    assert block.sta_failing({}) == ["none"]


@pytest.fixture(scope="module")
def sta_tool():
    if not shutil.which("sta"):
        pytest.fail("OpenSTA (sta) not on PATH")


CASES = landing.REPO / "tests" / "cases"
LIB_TT = landing.REPO / "lib" / "evtrit__tt_025C_1v80.lib"


def _sta(tmp_path, name, verilog, top, sdc_text):
    sdc = tmp_path / f"{name}.sdc"
    sdc.write_text(sdc_text)
    return block.sta("tt", LIB_TT, verilog, top, sdc, None, tmp_path / name)


def test_sta_setup_slack_one_ps_short_fails(sta_tool, tmp_path):
    """A combinational path against a virtual clock: the period that leaves the measured slack
    0 ps, then 1 ps less (fails) and 1 ps more (passes)."""
    def sdc(period):
        return (f"create_clock -name vclk -period {period:.4f}\nset_input_delay 0.1 -clock vclk [all_inputs]\n"
                "set_output_delay 0.5 -clock vclk [all_outputs]\nset_input_transition 0.05 [all_inputs]\n"
                "set_load 0.005 [all_outputs]\n")
    s0 = _sta(tmp_path, "p0", CASES / "sta_path.v", "sta_path", sdc(2.0))["wns_max"]
    edge = 2.0 - s0
    short = _sta(tmp_path, "short", CASES / "sta_path.v", "sta_path", sdc(edge - 0.001))
    inside = _sta(tmp_path, "inside", CASES / "sta_path.v", "sta_path", sdc(edge + 0.001))
    assert short["wns_max"] == pytest.approx(-0.001, abs=2e-4) and block.sta_failing({"tt": short}) == ["tt setup"]
    assert inside["wns_max"] == pytest.approx(0.001, abs=2e-4) and block.sta_failing({"tt": inside}) == []


def test_sta_hold_slack_one_ps_short_fails(sta_tool, tmp_path):
    """The flip-flop's D input against its clock: the minimum input delay that leaves the hold
    slack 0 ps, then 1 ps less (fails) and 1 ps more (passes)."""
    def sdc(dmin):
        return ("create_clock -name clk -period 10.0 [get_ports clk]\n"
                "set_input_delay 2.0 -max -clock clk [get_ports d]\n"
                f"set_input_delay {dmin:.4f} -min -clock clk [get_ports d]\n"
                "set_output_delay 0.5 -clock clk [all_outputs]\nset_input_transition 0.05 [all_inputs]\n"
                "set_load 0.005 [all_outputs]\n")
    r0 = _sta(tmp_path, "h0", CASES / "sta_dff.v", "sta_dff", sdc(-1.0))
    assert r0["wns_min"] < 0, r0         # the D input's hold path is the worst one here
    edge = -1.0 - r0["wns_min"]
    short = _sta(tmp_path, "short", CASES / "sta_dff.v", "sta_dff", sdc(edge - 0.001))
    inside = _sta(tmp_path, "inside", CASES / "sta_dff.v", "sta_dff", sdc(edge + 0.001))
    assert short["wns_min"] == pytest.approx(-0.001, abs=2e-4) and block.sta_failing({"tt": short}) == ["tt hold"]
    assert inside["wns_min"] >= 0 and block.sta_failing({"tt": inside}) == []


# ---- committed views equal to the regenerated ones (landing.views_equal) ----------------------
@pytest.mark.parametrize("name", landing.LIB_FILES)
def test_one_changed_byte_in_one_view_fails(name, tmp_path):
    regen = tmp_path / "lib_regen"
    regen.mkdir()
    for f in landing.LIB_FILES:
        shutil.copyfile(landing.REPO / "lib" / f, regen / f)
    assert all(landing.views_equal(tmp_path).values())
    data = bytearray((regen / name).read_bytes())
    k = len(data) // 2
    data[k] = data[k] ^ 0x01
    (regen / name).write_bytes(bytes(data))
    assert landing.views_equal(tmp_path) == {f: f != name for f in landing.LIB_FILES}
    (regen / name).unlink()
    assert landing.views_equal(tmp_path) == {f: f != name for f in landing.LIB_FILES}


# ---- the stated DC tests of the cells without logic (bench/logic.py) --------------------------
@pytest.mark.parametrize("lib", ["tt", "ss"])
def test_decap_leakage_and_capacitance_at_their_limits(lib):
    from evtrit.bench import logic
    lim = logic.DECAP_LEAK_A.get(lib, logic.DECAP_LEAK_OTHER_A)
    cap = 10 * logic.DECAP_MIN_F
    assert logic.decap_ok(lim * 0.99, cap, lib)
    assert not logic.decap_ok(lim * 1.01, cap, lib)
    assert logic.decap_ok(lim * 0.5, logic.DECAP_MIN_F * 1.01, lib)
    assert not logic.decap_ok(lim * 0.5, logic.DECAP_MIN_F * 0.99, lib)


@pytest.mark.parametrize("supply", ["vdd", "vss", "vmid"])
def test_no_conduction_one_supply_at_the_limit(supply):
    from evtrit.bench import logic
    lim = logic.NO_CONDUCTION_A
    cur = {"vdd": lim * 0.1, "vss": lim * 0.1, "vmid": lim * 0.1}
    assert logic.no_conduction({**cur, supply: lim * 0.99})
    assert not logic.no_conduction({**cur, supply: lim * 1.01})
    assert not logic.no_conduction({**cur, supply: float("nan")})


# ---- the ring pass mark over corners and the landing check's verdict on it --------------------
class _Ring:
    kind = "ro"

    def __init__(self, cell):
        self.meta = {"cell": cell}


@pytest.mark.parametrize("corner", [c.name for c in CORNERS])
@pytest.mark.parametrize("term", ["rail_to_rail", "divider_ok", "out_ok"])
def test_ring_verdict_one_corner_one_term_failing(corner, term):
    from evtrit.structures import run
    good = {"corners": {c.name: {"rail_to_rail": True, "divider_ok": True, "out_ok": True} for c in CORNERS}}
    assert run._sim_ok(_Ring("sti_subrail"), good)
    good["corners"][corner][term] = False
    assert not run._sim_ok(_Ring("sti_subrail"), good)
    assert run._sim_ok(_Ring("sti"), good)           # the 20T baseline is reported either way


def _ring_record(build, cell, ok):
    import json
    d = build / "ring" / f"ro_{cell}_5"
    d.mkdir(parents=True)
    c = {"f_MHz": 30.0, "vmin": 0.0, "vmax": 1.8, "rail_to_rail": ok, "divider_ok": True, "out_ok": True}
    (d / "result.json").write_text(json.dumps({"ok": ok, "sim": {"corners": {"tt_025C_1v80": c}}}))


@pytest.mark.parametrize("failing,verdict", [(None, True), ("sti", True), ("sti_subrail", False)])
def test_landing_ring_verdict(tmp_path, failing, verdict):
    for cell in landing.RING_CELLS:
        _ring_record(tmp_path, cell, cell != failing)
    lines, _, ok = landing.ring_lines(tmp_path)
    assert ok == verdict, lines
    assert not landing.ring_lines(tmp_path / "none")[2]      # no record of the gated ring fails


def test_landing_fails_without_the_not_yet_met_list(tmp_path):
    assert landing.not_yet_met(landing.NOT_YET_MET).startswith("# Not yet met")
    assert landing.not_yet_met(tmp_path / "not-yet-met.md") is None


def test_landing_verdict_names_each_failing_term(tmp_path):
    """A run's last lines name every term that failed it: here nothing ran (no records, no
    block, no Liberty report, no unit results), and one stage exited 1 while the rest passed."""
    import xml.etree.ElementTree as ET
    land = tmp_path / "landing"
    land.mkdir()
    suite = ET.Element("testsuite")
    ET.SubElement(suite, "testcase", classname="tests.test_a", name="test_ok")
    bad = ET.SubElement(suite, "testcase", classname="tests.test_a", name="test_bad[x]")
    ET.SubElement(bad, "failure")
    ET.ElementTree(suite).write(land / "unit.xml")
    beside, chain = landing.stages(2, tmp_path)
    for s in beside + chain:
        s.rc = 1 if s.name == "xor" else 0
    text, ok, why = landing.summary(tmp_path, beside, chain, 1.0, [])
    assert not ok
    assert "block: no result (the unit stage did not run the block flow)" in why
    assert "Liberty check: no report (the libcheck stage did not run)" in why
    assert any(w.startswith("cell inv_x1: DRC Magic -") for w in why), why
    assert any(w.startswith("stage xor: exit 1") for w in why) and not any(w.startswith("stage cells") for w in why)
    assert f"unit tests failed (1): test_a::test_bad" in why
    assert any(w.startswith("damaged cases: ") for w in why)
    out = landing.verdict_lines(ok, why).splitlines()
    assert out[0].startswith(f"landing check: FAIL, {len(why)} term(s) failed")
    assert len(why) > landing.VERDICT_LINES and len(out) == landing.VERDICT_LINES + 2
    assert out[-1] == f"  ... and {len(why) - landing.VERDICT_LINES} more"
    # the stages, unit tests and damaged cases come first, before the cells' rows
    assert {ln.split(":")[0] for ln in out[1:4]} == {"  - stage xor", "  - unit tests failed (1)", "  - damaged cases"}
    assert landing.verdict_lines(False, why[:3]).count("\n") == 3
    assert landing.verdict_lines(True, []) == "landing check: PASS"


def test_landing_names_why_a_cells_record_is_not_ok():
    """A cell whose record fails on its pins' levels alone (a term the cells table has no column
    for) is named with it; a record stopped by an error gives the error's first line."""
    rec = {"levels": {"problems": ["x A: levels VSS,VDD in the cell definition, VSS,VMID in the schematic"]},
           "drc_magic": {"count": 0}, "drc_klayout": {"count": 0}, "lvs": {"clean": True},
           "sim": {c.name: {"ok": True} for c in CORNERS}, "ok": False}
    assert landing.record_why(rec) == "not ok: levels"
    assert landing.record_why({"error": "ValueError: no such pin\ntrace"}) == "ValueError: no such pin"
    assert landing.record_why({}) == "none"
