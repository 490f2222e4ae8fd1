"""The flip-flop's selections in the characterizer, each driven with inputs whose right answer
differs from every plausible wrong one: a state's leakage from the last time point, the drivers at
1 counted; the CLK pin's energy the mean over Q = 0 and Q = 1, subtracted at its own slew from the
CLK->Q energy; the D pin's energy and capacitance from the smallest load; setup and hold the
passing end of the bracket against each point's own reference, written D transition x CLK
transition (``charlib.sequential``, ``charlib.constraints``).

No simulator runs here: the flip-flop's benches are answered by a model flip-flop (FakeSeqBench).
This file does not import the independent checker (evtrit.libcheck)."""
from __future__ import annotations

import random
import re
import statistics

import pytest
from synthetic import PWL, max_cap_here, sample

from evtrit import cells
from evtrit.charlib import constraints
from evtrit.charlib import sequential as SQ
from evtrit.charlib.grid import CLOCK_PIN, CONSTRAINT_SLEWS_NS, SLEWS_NS, loads_pf
from evtrit.verify import spice
from evtrit.views import liberty

TT = spice.CORNERS["tt"]
PS = 1e-12
NS = 1e-9

# ---- the flip-flop: a model answers the benches ------------------------------------------------
SEQ_H = 8.0
SEQ_W = SEQ_H / 2


def _pulse(text: str) -> list[float]:
    """The numbers of a pulse_vec "[ v1 v2 td r r pw per ]" (ns for times)."""
    return [float(x.rstrip("n")) for x in text.strip("[] ").split()]


def _slew_index(r_ns: float, grid) -> int:
    k = min(range(len(grid)), key=lambda n: abs(grid[n] / 0.6 - r_ns))
    assert abs(grid[k] / 0.6 - r_ns) < 1e-6
    return k


def _static_key(d, ck, q):
    return tuple(sorted({"D": str(d), CLOCK_PIN: str(ck), "Q": str(q)}.items()))


class FakeSeqBench:
    """Stands for SeqBench: the same batching; ``run`` answers a leakage, CLK->Q or setup/hold
    batch with the waveforms of a model flip-flop (stated in ``model``)."""
    batches = SQ.SeqBench.batches

    def __init__(self, model):
        self.c = cells.get("dff_x1")
        self.corner = TT
        self.half = SEQ_H
        self.tm = SQ.SeqTimes(SEQ_H)
        self.loads = loads_pf(self.c)
        self.n_half = 1
        self.low, self.high = ["x0"], ["x1"]
        self.tmax = "20p"
        self.runs = 0
        self.m = model

    def close(self):
        pass

    def run(self, batch, alters, tran, vecs):
        self.runs += 1
        pulses = {}
        for ln in alters:
            mm = re.match(r"alter @v([cd])_(x\d)\[pulse\] = (\[.*\])", ln)
            if mm:
                pulses[(mm.group(2), mm.group(1))] = _pulse(mm.group(3))
        sig, t_end = {}, None
        for tag, item in batch:
            if isinstance(item, dict):
                s, t_end = self._leak(item), SQ.LEAK_SETTLE_NS * NS
            elif item[0] in ("clk", "arc"):
                i = _slew_index(pulses[(tag, "c")][3], SLEWS_NS)
                s, t_end = self._c2q(item, i), self.tm.END * NS
            else:
                s, t_end = self._sh(item, pulses[(tag, "c")], pulses[(tag, "d")]), self.tm.TF * NS
            sig.update({f"{k}_{tag})": v for k, v in s.items()})
        return sample(sig, t_end)

    def _leak(self, st):
        m = self.m["leak"][_static_key(st["D"], st[CLOCK_PIN], st["Q"])]
        T = SQ.LEAK_SETTLE_NS * NS
        out = {}
        for k, v in (("i(vdd", m["vdd"]), ("i(vmid", m["vmid"]), ("i(vc", m["vc"]), ("i(vd", m["vd"])):
            w = PWL(v * 40)                      # far off at the start, settled from mid-way
            w.at(T * 0.4, v * 1.002)
            w.at(T, v)
            out[k] = w
        out["v(q"] = PWL(TT.vdd * int(st["Q"]))
        return out

    def _c2q(self, item, i):
        tm, vdd = self.tm, TT.vdd
        te, tf, end = tm.TE * NS, tm.TF * NS, tm.END * NS
        kind, d, j = item
        s = self.m["c2q"][(kind, d, i, j)]
        vdd_i, vmid_i, vc, vd = PWL(), PWL(), PWL(), PWL()
        if kind == "clk":
            q = PWL(vdd * int(d))
            vc.tri(te + 2 * PS, 10 * PS, -s["c_rise"] * 1e-12 * vdd)
            vc.tri(tf + 2 * PS, 10 * PS, s["c_fall"] * 1e-12 * vdd)
            vdd_i.tri(te + 100 * PS, 100 * PS, -s["e_rise"] / vdd)
            vmid_i.tri(te + 300 * PS, 100 * PS, -s["em_rise"] / TT.vmid)
            vdd_i.tri(tf + 100 * PS, 100 * PS, -s["e_fall"] / vdd)
        else:
            v0, v1 = (0.0, vdd) if d == "rise" else (vdd, 0.0)
            slew = SLEWS_NS[i]
            a = (tm.te50(slew) - tm.W - slew / 0.6 / 2) * NS
            vd.tri(a + 2 * PS, 10 * PS, -s["c_d"] * 1e-12 * (v1 - v0))
            vdd_i.tri(a + 100 * PS, 100 * PS, -s["e_d"] / vdd)
            q = PWL(v0)
            t50 = tm.te50(slew) * NS + s["delay"] * NS
            half = s["transition"] / 1.2 * NS
            q.ramp(t50 - half, t50 + half, v1)
            vdd_i.tri(t50 + half + 10 * PS, 100 * PS, -s["e_arc"] / vdd)
        return {"v(q": q, "i(vc": vc, "i(vd": vd, "i(vdd": vdd_i, "i(vmid": vmid_i}

    def _sh(self, pt, clk, dat):
        """Setup/hold: D's 50% point s ns before (setup) or after (hold) the clock's; Q takes
        the wanted level with delay ref (1 + k / (s - s0)) if s > s0, else keeps its level."""
        tm, vdd = self.tm, TT.vdd
        kind, d = pt[0], pt[1]
        c_slew = clk[3] * 0.6
        sep = dat[2] + dat[3] / 2 - tm.te50(c_slew)
        s = -sep if kind == "setup" else sep
        m = self.m["sh"][pt]
        v0, v1 = (0.0, vdd) if d == "rise" else (vdd, 0.0)
        q0, q1 = (v0, v1) if kind == "setup" else (v1, v0)
        q = PWL(q0)
        if s > m["s0"]:
            t50 = (tm.te50(c_slew) + m["ref"] * (1 + m["k"] / (s - m["s0"]))) * NS
            q.ramp(t50 - 0.02 * NS, t50 + 0.02 * NS, q1)
        return {"v(q": q}


def _seq_model(seed=11):
    rnd = random.Random(seed)
    leak = {}
    for st in [_static_key(d, ck, q) for d in "01" for ck in "01" for q in "01"]:
        leak[st] = {"vdd": -rnd.uniform(1, 9) * 1e-9, "vmid": -rnd.uniform(0.2, 2) * 1e-9,
                    "vc": rnd.uniform(-3, 3) * 1e-9, "vd": rnd.uniform(-3, 3) * 1e-9}
    low = _static_key(0, 0, 0)               # one state whose sum is below 0 (floored)
    leak[low] = {"vdd": 1e-9, "vmid": 1e-9, "vc": 5e-9, "vd": 5e-9}
    c2q = {}
    loads = loads_pf(cells.get("dff_x1"))
    for i in range(len(SLEWS_NS)):
        for lv in "01":
            c2q[("clk", lv, i, 0)] = {"c_rise": rnd.uniform(1, 3) * 1e-3, "c_fall": rnd.uniform(1, 3) * 1e-3,
                                      "e_rise": rnd.uniform(1, 9) * 1e-15, "em_rise": rnd.uniform(0, 2) * 1e-15,
                                      "e_fall": rnd.uniform(1, 9) * 1e-15}
        for d in ("rise", "fall"):
            for j in range(len(loads)):
                tr = rnd.uniform(0.05, 0.5) if i < len(SLEWS_NS) - 1 else (0.5, 0.9, 1.3, 1.7, 2.5)[j]
                c2q[("arc", d, i, j)] = {"delay": tr / 1.2 + rnd.uniform(0.1, 0.4), "transition": tr,
                                         "e_arc": rnd.uniform(5, 50) * 1e-15, "e_d": rnd.uniform(1, 5) * 1e-15,
                                         "c_d": rnd.uniform(1, 3) * 1e-3}
    sh = {}
    for kind, d in constraints.SEQ_KINDS:
        for a in range(len(CONSTRAINT_SLEWS_NS)):
            for b in range(len(CONSTRAINT_SLEWS_NS)):
                sh[(kind, d, a, b)] = {"s0": rnd.uniform(-0.3, 0.3) + 0.05 * a - 0.11 * b,
                                       "k": rnd.uniform(0.0005, 0.005),
                                       "ref": rnd.uniform(0.2, 0.5)}
    return {"leak": leak, "c2q": c2q, "sh": sh}


@pytest.fixture(scope="module")
def seq(tmp_path_factory):
    model = _seq_model()
    mp = pytest.MonkeyPatch()
    mp.setattr(SQ, "SeqBench", lambda *a, **k: FakeSeqBench(model))
    try:
        res = SQ._seq_session(cells.get("dff_x1"), None, TT, tmp_path_factory.mktemp("seq"), SEQ_H)
    finally:
        mp.undo()
    return model, res


def _p_static(model, d, ck, q):
    m = model["leak"][_static_key(d, ck, q)]
    return -(TT.vdd * m["vdd"] + TT.vmid * m["vmid"])


def test_seq_state_leakage_last_point_every_source(seq):
    """Each of the 8 states: the currents at the last time point (the first is 40x off), the
    supplies plus the D and CLK drivers where they are at 1, 0 below 0; cell_leakage_power the
    mean of the 8, one leakage_power group per state."""
    model, res = seq
    want = {}
    for key, m in model["leak"].items():
        st = dict(key)
        pw = -(TT.vdd * m["vdd"] + TT.vmid * m["vmid"])
        every = pw - TT.vdd * (int(st["D"]) * m["vd"] + int(st[CLOCK_PIN]) * m["vc"])
        want[key] = max(every * 1e9, 0.0)
    got = {tuple(sorted(x["state"].items())): x["nW"] for x in res["leakage"]}
    assert got == pytest.approx(want, rel=1e-9)
    assert sorted(want.values())[0] == 0.0 and sorted(want.values())[1] > 0
    text = liberty.cell_text("dff_x1", 1.0, res)
    assert f"cell_leakage_power : {statistics.mean(want.values()):.6f};" in text
    assert len(re.findall(r"leakage_power \(\) {", text)) == 8
    assert re.search(rf'when : "CLK&D&Q";\s*value : {want[_static_key(1, 1, 1)]:.6f};', text)


def _clock_energy(model, i, lv):
    """The CLK pin's internal energy (J) at slew i with D = Q = lv, rise and fall."""
    tm = SQ.SeqTimes(SEQ_H)
    s = model["c2q"][("clk", lv, i, 0)]
    te, tf, end = tm.TE * NS, tm.TF * NS, tm.END * NS
    c50 = tm.te50(SLEWS_NS[i]) * NS
    f50 = c50 + tm.H * NS
    p0, p1 = _p_static(model, lv, 0, lv), _p_static(model, lv, 1, lv)
    rise = s["e_rise"] + s["em_rise"] - p0 * (c50 - te) - p1 * (tf - c50)
    fall = s["e_fall"] - p1 * (f50 - tf) - p0 * (end - f50)
    return rise, fall


def test_seq_clock_pin_energy_mean_over_q(seq):
    """The CLK pin's rise_power / fall_power at each slew: the mean over Q = 0 and Q = 1 (the two
    differ at every slew); its capacitance the mean over both states and every slew."""
    model, res = seq
    clk = res["pins"][CLOCK_PIN]
    for i in range(len(SLEWS_NS)):
        e = {lv: _clock_energy(model, i, lv) for lv in "01"}
        assert abs(e["0"][0] - e["1"][0]) > 0.05 * abs(e["0"][0])
        assert clk["power"]["rise_power"][i] == pytest.approx((e["0"][0] + e["1"][0]) / 2 * 1e12, rel=1e-7)
        assert clk["power"]["fall_power"][i] == pytest.approx((e["0"][1] + e["1"][1]) / 2 * 1e12, rel=1e-7)
    r = statistics.mean(model["c2q"][("clk", lv, i, 0)]["c_rise"] for lv in "01" for i in range(len(SLEWS_NS)))
    f = statistics.mean(model["c2q"][("clk", lv, i, 0)]["c_fall"] for lv in "01" for i in range(len(SLEWS_NS)))
    assert clk["rise_capacitance"] == pytest.approx(r, rel=1e-7)
    assert clk["fall_capacitance"] == pytest.approx(f, rel=1e-7)
    assert clk["capacitance"] == pytest.approx((r + f) / 2, rel=1e-7)


def test_seq_clk_to_q_tables_and_energy(seq):
    """CLK->Q: one edge per entry; the arc's energy less the load's and less the CLK pin's own
    energy at the same slew (it changes with the slew); max_capacitance from the worst of the
    rise and fall transition at the largest slew."""
    model, res = seq
    tm = SQ.SeqTimes(SEQ_H)
    loads = loads_pf(cells.get("dff_x1"))
    t, = res["pins"]["Q"]["timing"]
    clk_rise = [v * 1e-12 for v in res["pins"][CLOCK_PIN]["power"]["rise_power"]]
    assert max(clk_rise) - min(clk_rise) > 0.1 * max(abs(x) for x in clk_rise)
    te, tf = tm.TE * NS, tm.TF * NS
    for d in ("rise", "fall"):
        v0, v1 = (0.0, TT.vdd) if d == "rise" else (TT.vdd, 0.0)
        b0, b1 = int(v0 > 0), int(v1 > 0)
        for i, slew in enumerate(SLEWS_NS):
            c50 = tm.te50(slew) * NS
            for j, cl in enumerate(loads):
                s = model["c2q"][("arc", d, i, j)]
                assert t[f"cell_{d}"][i][j] == pytest.approx(s["delay"], rel=1e-7)
                assert t[f"{d}_transition"][i][j] == pytest.approx(s["transition"], rel=1e-7)
                e = (s["e_arc"] - _p_static(model, b1, 0, b0) * (c50 - te)
                     - _p_static(model, b1, 1, b1) * (tf - c50) - cl * 1e-12 * (v1 - v0) * v1)
                assert t[f"{d}_power"][i][j] == pytest.approx((e - clk_rise[i]) * 1e12, rel=1e-7, abs=1e-12)
    worst = [max(model["c2q"][("arc", d, len(SLEWS_NS) - 1, j)]["transition"] for d in ("rise", "fall"))
             for j in range(len(loads))]
    assert res["pins"]["Q"]["max_capacitance"] == pytest.approx(max_cap_here(loads, worst), rel=1e-7)


def test_seq_d_pin_from_smallest_load(seq):
    """The D pin's energy (per slew) and capacitance: from the copies at the smallest load only
    (the others carry other D charges and energies)."""
    model, res = seq
    tm = SQ.SeqTimes(SEQ_H)
    dp = res["pins"]["D"]
    for d in ("rise", "fall"):
        v0, v1 = (0.0, TT.vdd) if d == "rise" else (TT.vdd, 0.0)
        b0, b1 = int(v0 > 0), int(v1 > 0)
        for i, slew in enumerate(SLEWS_NS):
            s = model["c2q"][("arc", d, i, 0)]
            a = (tm.te50(slew) - tm.W - slew / 0.6 / 2) * NS
            mid = a + slew / 0.6 / 2 * NS
            e = s["e_d"] - _p_static(model, b0, 0, b0) * (mid - a) - _p_static(model, b1, 0, b0) * (tm.TE * NS - mid)
            assert dp["power"][f"{d}_power"][i] == pytest.approx(e * 1e12, rel=1e-7)
        want = statistics.mean(model["c2q"][("arc", d, i, 0)]["c_d"] for i in range(len(SLEWS_NS)))
        assert dp[f"{d}_capacitance"] == pytest.approx(want, rel=1e-7)
        other = statistics.mean(model["c2q"][("arc", d, i, j)]["c_d"] for i in range(len(SLEWS_NS))
                                for j in range(len(loads_pf(cells.get("dff_x1")))))
        assert abs(other - want) > 1e-3 * want


def _threshold(m, w=SEQ_W):
    """The smallest passing separation of the model: delay = limit, limit = 1.1 x delay at w."""
    far = m["ref"] * (1 + m["k"] / (w - m["s0"]))
    return m["s0"] + m["k"] / (far * (1 + constraints.PUSHOUT) / m["ref"] - 1)


def test_seq_setup_hold_passing_end_per_point(seq):
    """setup_rising / hold_rising: each entry the passing end of its bracket (never below the
    threshold, at most SEARCH_NS above), against that point's own reference delay, placed at
    [D transition][CLK transition] and written so in the Liberty."""
    model, res = seq
    want = {pt: _threshold(m) for pt, m in model["sh"].items()}
    n = len(CONSTRAINT_SLEWS_NS)
    cons = {c["timing_type"]: c for c in res["pins"]["D"]["constraints"]}
    assert set(cons) == {"setup_rising", "hold_rising"}
    for (kind, d, a, b), x in want.items():
        got = cons[f"{kind}_rising"][f"{d}_constraint"][a][b]
        assert x - 1e-9 <= got <= x + constraints.SEARCH_NS + 1e-6, (kind, d, a, b, got, x)
        if a != b:     # the transposed entry is another point's threshold
            assert abs(want[(kind, d, b, a)] - x) > 2 * constraints.SEARCH_NS
    text = liberty.cell_text("dff_x1", 1.0, res)
    dblk = re.search(r"(?ms)^    pin \(D\) {(.*?)^    }$", text).group(1)
    for kind in ("setup", "hold"):
        g = re.search(rf"(?ms)timing \(\) {{\s*related_pin : \"CLK\";\s*timing_type : {kind}_rising;(.*?)^      }}$",
                      dblk).group(1)
        for d in ("rise", "fall"):
            body = re.search(rf"(?ms){d}_constraint \(\w+\) {{\s*values \((.*?)\);", g).group(1)
            rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', body)]
            assert len(rows) == n
            for a in range(n):
                for b in range(n):
                    x = want[(kind, d, a, b)]
                    assert x - 1e-4 <= rows[a][b] <= x + constraints.SEARCH_NS + 1e-4, (kind, d, a, b)




def test_search_writes_the_passing_end():
    """The bracket's passing end is written, not its failing end or its middle: a step model
    that passes at and above 0.1237 ns."""
    s0 = 0.1237

    def trial(seps):
        return {p: (1e-10 if s >= s0 else None) for p, s in seps.items()}
    found, untested = constraints.search(trial, ["p"], {"p": 1.1e-10}, {"p": 1e-10}, -3.0, 3.0)
    assert untested == []
    assert s0 <= found["p"] <= s0 + constraints.SEARCH_NS

