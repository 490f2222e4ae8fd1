"""The DC window keeps the worst of its sweeps, and the ternary verdict and reports keep the worst
of their items: each selection is fed unequal items in both orders and must keep the worse one
(a selection that keeps the better one fails here). No simulation: the curves are the input.

The shared case c-nm-worse-sweep: two transfer curves of a shifter with hysteresis (ls_hi2full at
ss), up with NM_1 9.90 % of VDD and down with 21.83 %; the window fails with 9.90 % whichever file
is given as which sweep.
"""
from __future__ import annotations

import math
import os
from pathlib import Path

import pytest

from evtrit import cells, report
from evtrit.bench import levels, ternary
from evtrit.bench.logic import SimResult
from evtrit.verify import spice

FIXTURES = Path(__file__).parent / "fixtures"
SWEEP_CASE = Path(os.environ.get("EVTRIT_NM_SWEEP_CASE", FIXTURES / "c-nm-worse-sweep"))
ORDERS = ["worse_as_up", "worse_as_down"]


def _as(order: str, worse, better) -> dict:
    return {"up": worse, "down": better} if order == "worse_as_up" else {"up": better, "down": worse}


# ---- the shared case -------------------------------------------------------------------------
@pytest.mark.parametrize("order", ORDERS)
def test_nm_worse_sweep_case_caught(order):
    """The window of ls_hi2full at ss from the case's curves: NM_1 is the up file's 9.90 %, NM_0
    the down file's 21.83 % (the least of each state), the verdict FAILS on state 1, whichever
    file is given as which sweep."""
    c, cor = cells.get("ls_hi2full"), spice.corner("ss")
    assert cor.vdd == 1.6
    worse, better = ternary.read_curve(SWEEP_CASE / "up.csv"), ternary.read_curve(SWEEP_CASE / "down.csv")
    assert len(worse.vin) == len(better.vin) == 801
    sweeps = _as(order, worse, better)
    tag_worse = "up" if order == "worse_as_up" else "down"
    dc = ternary.window(c, cor, sweeps)
    # each sweep on its own: the case's worked-out margins
    assert dc["sweeps"][tag_worse]["nm"]["1"] / cor.vdd == pytest.approx(0.0990, abs=5e-5)
    assert dc["sweeps"][tag_worse]["nm"]["0"] / cor.vdd == pytest.approx(0.3377, abs=5e-5)
    other = "down" if tag_worse == "up" else "up"
    assert dc["sweeps"][other]["nm"]["1"] / cor.vdd == pytest.approx(0.2183, abs=5e-5)
    assert dc["sweeps"][other]["nm"]["0"] / cor.vdd == pytest.approx(0.2183, abs=5e-5)
    # the window: each state's least
    assert dc["nm_frac"]["1"] == pytest.approx(0.0990, abs=5e-5)
    assert dc["nm_frac"]["0"] == pytest.approx(0.2183, abs=5e-5)
    assert dc["nm_sweep"] == {"1": tag_worse, "0": other} and dc["sweep"] == tag_worse
    ok = SimResult(c.name, cor.name, True, "2/2 input values match the Verilog model",
                   _rows(c, cor, [0.0], "0").rows + _rows(c, cor, [cor.vdd], "1").rows)
    r = ternary.verdict(c, cor, ok, dc)
    assert not r.ok
    assert f"1: 9.90% ({tag_worse})" in r.detail and "BELOW the 10% mark: 1" in r.detail, r.detail
    # the README's worst-margin column reads the same 9.90
    sims = {c.name: {k: {"ok": False, "values": {"dc": dc}} for k in ("tt_025C_1v80", "ss_100C_1v60")}}
    assert "| 9.90 / 9.90 |" in report.sim_table(sims)


# ---- synthetic curves --------------------------------------------------------------------------
W = 0.02     # width of each tanh step, V


def _step(x: float, at: float, h: float) -> float:
    """An inverting step of height h at input ``at``: h at low input, 0 at high input."""
    return h / 2 * (1 - math.tanh((x - at) / W))


def _curve(f, lo: float, hi: float) -> ternary.Curve:
    n = round((hi - lo) / 0.001)
    xs = [lo + k * 0.001 for k in range(n + 1)]
    return ternary.Curve(xs, [f(x) for x in xs])


def _d(h: float) -> float:
    """Distance of a step's unity-gain points from its centre."""
    return W * math.acosh(math.sqrt(h / (2 * W)))


def _sti(at1: float, at2: float, vdd: float) -> ternary.Curve:
    """A ternary inverter's curve: VDD -> VMID at at1, VMID -> 0 at at2."""
    return _curve(lambda x: _step(x, at1, vdd / 2) + _step(x, at2, vdd / 2), 0.0, vdd)


@pytest.mark.parametrize("order", ORDERS)
def test_sti_window_keeps_each_states_least_margin(order):
    """Three-plateau cell: one sweep has the lesser NM_T and NM_0 (from its VOM - VIH1 side), the
    other the lesser NM_+1 (and NM_0 from its VIL2 - VOM side in the first): each state keeps its
    least, named with its sweep."""
    c, cor = cells.get("sti"), spice.corner("tt")
    vdd, vm, d = cor.vdd, cor.vmid, _d(cor.vdd / 2)
    a = _sti(0.55, 1.20, vdd)   # NM_T 0.55-d; NM_0 min(0.30-d, 0.35-d) = 0.30-d; NM_+1 0.60-d
    b = _sti(0.65, 1.30, vdd)   # NM_T 0.65-d; NM_0 min(0.40-d, 0.25-d) = 0.25-d; NM_+1 0.50-d
    want = {"T": 0.55 - d, "0": 0.25 - d, "1": 0.50 - d}
    sweeps = _as(order, a, b)
    tag_a = "up" if order == "worse_as_up" else "down"
    tag_b = "down" if tag_a == "up" else "up"
    dc = ternary.window(c, cor, sweeps)
    assert dc["kind"] == "sti"
    for k, v in want.items():
        assert dc["nm"][k] == pytest.approx(v, abs=0.5e-3), (k, dc["nm"])
    assert dc["nm_sweep"] == {"T": tag_a, "0": tag_b, "1": tag_b}
    assert dc["sweep"] == tag_b                          # NM_0 0.25-d is the least of all
    assert dc["sweeps"][tag_a]["nm"]["0"] == pytest.approx(0.30 - d, abs=0.5e-3)   # the lesser side
    assert vm == pytest.approx(0.9)


@pytest.mark.parametrize("order", ORDERS)
def test_sti_window_fails_on_one_state_of_one_sweep(order):
    """One state of one sweep just under the mark, every other margin of both sweeps well above:
    the window fails on that state alone."""
    c, cor = cells.get("sti"), spice.corner("tt")
    d = _d(cor.vdd / 2)
    mark = levels.NM_MARK * cor.vdd
    good = _sti(0.60, 1.20, cor.vdd)
    bad = _sti(0.60, 1.80 - mark - d + 0.2e-3, cor.vdd)    # NM_+1 = VOH - VIH2 0.2 mV under the mark
    dc = ternary.window(c, cor, _as(order, bad, good))
    assert dc["nm"]["1"] == pytest.approx(mark - 0.2e-3, abs=0.1e-3)
    ok = SimResult(c.name, cor.name, True, "ok", [])
    r = ternary.verdict(c, cor, ok, dc)
    assert not r.ok and "BELOW the 10% mark: 1" in r.detail, r.detail
    fine = _sti(0.60, 1.80 - mark - d - 0.2e-3, cor.vdd)
    assert ternary.verdict(c, cor, ok, ternary.window(c, cor, _as(order, fine, good))).ok


@pytest.mark.parametrize("order", ORDERS)
def test_clamp_window_keeps_the_greater_follow_error(order):
    """The clamp: one sweep follows A within 2 mV, the other strays 10.1 mV at a single point (over
    the 10 mV mark): the window keeps the greater, and the verdict fails."""
    c, cor = cells.get("tclamp0"), spice.corner("tt")
    m = levels.FULL_SWING_MV * 1e-3
    near = _curve(lambda x: x + 2e-3, 0.0, cor.vdd)
    far = _curve(lambda x: x + (m + 0.1e-3 if abs(x - 0.7) < 0.5e-3 else 1e-3), 0.0, cor.vdd)
    dc = ternary.window(c, cor, _as(order, far, near))
    assert dc["kind"] == "pass"
    assert dc["max_follow_error_V"] == pytest.approx(m + 0.1e-3, abs=1e-9)
    assert dc["sweep"] == ("up" if order == "worse_as_up" else "down")
    ok = SimResult(c.name, cor.name, True, "ok", [])
    assert not ternary.verdict(c, cor, ok, dc).ok
    assert ternary.verdict(c, cor, ok, ternary.window(c, cor, {"up": near, "down": near})).ok


def test_read_curve_sorts_by_input(tmp_path):
    """A down sweep's file (input falling) reads as the same curve as the up sweep's."""
    f = tmp_path / "down.csv"
    f.write_text("vin_V,vout_V\n0.802,0.3\n0.801,0.2\n0.800,0.1\n")
    cur = ternary.read_curve(f)
    assert cur.vin == [0.8, 0.801, 0.802] and cur.vout == [0.1, 0.2, 0.3]


# ---- the verdict's and the report's worst values ------------------------------------------------
def _rows(c, cor, volts: list[float], expect: str) -> SimResult:
    return SimResult(c.name, cor.name, True, "ok", [
        {"in": {"A": "0"}, "expect": {"Y": expect}, "got": {"Y": expect}, "volts": {"Y": v}, "ok": True}
        for v in volts])


@pytest.mark.parametrize("reverse", [False, True], ids=["worst_last", "worst_first"])
def test_state0_reports_the_greatest_offset(reverse):
    """State 0 over several rows: 1 mV, -9.52 mV (past the mark), 3 mV: the reported offset is the
    greatest, 9.52 mV, and the verdict fails; in either order."""
    c, cor = cells.get("sti"), spice.corner("tt")
    offs = [1.0, -9.52, 3.0]
    offs = offs[::-1] if reverse else offs
    dc = {"kind": "sti", "sweep": "up", "nm_frac": {"T": 0.2, "0": 0.2, "1": 0.2}}
    r = ternary.verdict(c, cor, _rows(c, cor, [cor.vmid + o * 1e-3 for o in offs], "0"), dc)
    assert r.values["state0_mV"] == pytest.approx(9.52, abs=1e-6) and not r.ok
    r = ternary.verdict(c, cor, _rows(c, cor, [cor.vmid + o * 1e-3 for o in (1.0, -9.50, 3.0)], "0"), dc)
    assert r.values["state0_mV"] == pytest.approx(9.50, abs=1e-6) and r.ok


@pytest.mark.parametrize("reverse", [False, True], ids=["worst_last", "worst_first"])
def test_shifter_swing_is_its_worst_low_and_worst_high(reverse):
    """A shifter's outputs over several rows: the swing judged is the highest output meant as 0 and
    the lowest meant as 1, so one row short of its rail fails even when another row reaches it."""
    c, cor = cells.get("ls_lo2full"), spice.corner("tt")
    dc = {"kind": "two", "sweep": "up", "nm_frac": {"0": 0.3, "1": 0.3}}
    vdd = cor.vdd
    for lows, highs, ok in (([0.0, 0.0101], [vdd], False), ([0.0], [vdd, vdd - 0.0101], False),
                            ([0.001, 0.0099], [vdd - 0.0099, vdd], True)):
        if reverse:
            lows, highs = lows[::-1], highs[::-1]
        rows = _rows(c, cor, lows, "0").rows + _rows(c, cor, highs, "1").rows
        r = ternary.verdict(c, cor, SimResult(c.name, cor.name, True, "ok", rows[::-1] if reverse else rows), dc)
        assert r.values["swing"] == (max(lows), min(highs))
        assert r.ok is ok, (lows, highs, r.detail)


@pytest.mark.parametrize("reverse", [False, True], ids=["worst_last", "worst_first"])
def test_sim_table_reports_the_least_margin_and_the_slowest_arc(reverse):
    """README's ternary table: the worst noise margin is the least of the states, the slowest arc the
    greatest delay, the mid-band time that of the T -> +1 input step, in either order."""
    nm = {"T": 0.25, "0": 0.12, "1": 0.31}
    arcs = [{"in": "T->+1", "tpd_ps": 100.0, "midband_ps": 40.0}, {"in": "+1->T", "tpd_ps": 900.0},
            {"in": "0->T", "tpd_ps": 300.0, "midband_ps": 70.0}]
    if reverse:
        nm, arcs = dict(reversed(list(nm.items()))), arcs[::-1]
    rec = {"ok": True, "values": {"dc": {"nm_frac": nm}, "timing": {"arcs": arcs}, "power_W": {}}}
    row = report.sim_table({"x": {"tt_025C_1v80": rec, "ss_100C_1v60": rec}}).splitlines()[2]
    cols = [s.strip() for s in row.split("|")]
    assert cols[3] == "12.00 / 12.00" and cols[6] == "900 / 900" and cols[7] == "40.0", row
