"""Flip-flops (dff_x1: D, CLK -> Q on the rising edge of CLK), one interactive ngspice per cell
and corner with SEQ_COPIES copies (``SeqBench``); Python drives the runs: the leakage of every
(D, CLK, Q) state, the CLK->Q tables and the CLK and D pins' own energy and capacitance here,
setup and hold in constraints.py. (Copies share the time step, so the cost of a run grows as
copies x events: a few copies per run and more runs is cheaper than one run per table point.)"""
from __future__ import annotations

import itertools
import shutil
import time
from pathlib import Path

from ..verify import spice
from . import CharError, Unsettled, constraints
from .capacitance import edge_capacitance, mean, pin_capacitance
from .delay import edge
from .grid import CLOCK_PIN, CONSTRAINT_SLEWS_NS, SLEWS_NS, drive, loads_pf
from .limits import max_capacitance
from .ngspice import STEPS_PER_HALF, TRTOL, Session, canonical_netlist, const, pulse_vec
from .power import internal_energy, load_energy, settled
from .waves import Lower, integral, read_wrdata, value_at

SEQ_COPIES = 2                           # copies in the session: one starts at Q = 0, one at Q = 1
LEAK_SETTLE_NS = 1e6                     # leakage: supply currents after 1 ms at rest
T_EDGE_NS = 0.05


def _seq_half(corner) -> float:
    """Half clock period H (ns): CLK is high for H and low for H; the setup/hold search window
    is +-H/2 around the clock edge."""
    return 6.0 if corner.lib == "tt" else 8.0


class SeqTimes:
    """The clock of a sequential copy: low from 0, PULSE(0 VDD TE r r H-r 4H): one rising edge
    beginning at TE = T0 + H (the measured edge) and one falling edge beginning at TF = TE + H.
    The stored state at time 0 is chosen by a .nodeset on Q (CLK low: the slave holds Q)."""

    def __init__(self, half_ns: float):
        self.H = half_ns
        self.TE = T_EDGE_NS + half_ns
        self.TF = self.TE + half_ns
        self.END = self.TF + half_ns
        self.W = half_ns / 2                     # setup/hold search window +-W

    def clk(self, vdd: float, slew_ns: float) -> str:
        r = slew_ns / 0.6
        return pulse_vec(0.0, vdd, self.TE, r, self.H - r, 4 * self.H)

    def te50(self, slew_ns: float) -> float:
        return self.TE + slew_ns / 0.6 / 2

    def data(self, v0: float, v1: float, d_slew: float, c_slew: float, sep: float) -> str:
        """D goes v0 -> v1 once, its 50% point ``sep`` ns after the 50% point of the clock edge
        (before it when ``sep`` < 0)."""
        r = d_slew / 0.6
        return pulse_vec(v0, v1, self.te50(c_slew) + sep - r / 2, r, 8 * self.H, 16 * self.H)


def seq_deck(c, pex: Path, ports: list[str], corner) -> str:
    """The netlist of one sequential session: SEQ_COPIES copies with constant inputs; the first
    half start with Q = 0, the second half with Q = 1 (.nodeset)."""
    idle = f"PULSE{const(0.0)[1:-1].join('()')}"
    L = [f"* sequential characterization of {c.name} at {corner.name}", spice.header(corner, power=True),
         f".option trtol={TRTOL:g}", ".option noinit", f".include {pex}"]   # noinit: a short log
    for k in range(SEQ_COPIES):
        tag = f"x{k}"
        q0 = corner.vdd if k >= SEQ_COPIES // 2 else 0.0
        conn = {"VSS": "0", "VDD": f"vdd_{tag}", "VMID": f"vmid_{tag}", "D": f"d_{tag}",
                CLOCK_PIN: f"c_{tag}", "Q": f"q_{tag}"}
        L += [f"Vdd_{tag} vdd_{tag} 0 {corner.vdd:g}", f"Vmid_{tag} vmid_{tag} 0 {corner.vmid:g}",
              f"Vd_{tag} d_{tag} 0 {idle}", f"Vc_{tag} c_{tag} 0 {idle}",
              f"C_{tag} q_{tag} 0 {loads_pf(c)[0]:g}p",
              spice.instance(tag, c.name, ports, conn).rstrip(), f".nodeset v(q_{tag})={q0:g}"]
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10", ".endc", ".end", ""]
    return "\n".join(L)


class SeqBench:
    """The session of one cell and corner: SEQ_COPIES copies, half starting at Q = 0 and half at
    Q = 1; ``run`` drives a batch of copies through one tran and returns its waveforms."""

    def __init__(self, c, ext, corner, workdir: Path, half: float):
        self.c, self.corner, self.half = c, corner, half
        self.tm = SeqTimes(half)
        self.loads = loads_pf(c)
        n_half = SEQ_COPIES // 2
        self.n_half = n_half
        self.low = [f"x{k}" for k in range(n_half)]
        self.high = [f"x{k}" for k in range(n_half, SEQ_COPIES)]
        self.dd = workdir.resolve() / f"seq_{corner.lib}"
        if self.dd.exists():
            shutil.rmtree(self.dd)
        self.dd.mkdir(parents=True)
        pex, ports = canonical_netlist(ext.pex_spice, self.dd / f"{c.name}.canonical.spice")
        self.s = Session(seq_deck(c, pex, ports, corner), self.dd, f"char_{corner.lib}")
        self.tmax = f"{_seq_half(corner) * 1000 / STEPS_PER_HALF:.4g}p"   # not coarser when H doubles
        self.runs = 0

    def batches(self, items: list, q_of) -> list[list]:
        """[(copy, item), ...] per run: items whose Q starts low on the low copies, high on high."""
        lo = [x for x in items if q_of(x) == 0]
        hi = [x for x in items if q_of(x) != 0]
        out = []
        for n in range(0, max(len(lo), len(hi)), self.n_half):
            out.append(list(zip(self.low, lo[n:n + self.n_half])) + list(zip(self.high, hi[n:n + self.n_half])))
        return out

    def run(self, batch, alters: list[str], tran: str, vecs: list[str]):
        """One tran with the batch's copies driven (``alters``) and the others idle."""
        used = {tag for tag, _ in batch}
        K = [x for tag in self.low + self.high if tag not in used
             for x in (f"alter @vc_{tag}[pulse] = {const(0.0)}", f"alter @vd_{tag}[pulse] = {const(0.0)}")]
        self.runs += 1
        f = self.dd / f"run{self.runs}.data"
        self.s.cmd(K + alters + [tran, f"wrdata {f.name} {' '.join(vecs)}", "destroy all"])
        data = Lower(read_wrdata(f))
        f.unlink()           # measured here, not kept
        return data

    def close(self):
        self.s.close()


def characterize_seq(c, ext, corner, workdir: Path) -> dict:
    """A positive-edge flip-flop (D, CLK -> Q) at one corner, in one ngspice session."""
    half = _seq_half(corner)
    t0 = time.time()
    err = None
    for attempt in range(3):
        try:
            res = _seq_session(c, ext, corner, Path(workdir), half)
            break
        except Unsettled as e:
            err = e
            half *= 2
    else:
        raise CharError(f"{c.name} at {corner.name}: outputs never settle: {err}")
    res["half_ns"] = half
    res["seconds"] = round(time.time() - t0, 2)
    return res


def _seq_session(c, ext, corner, workdir: Path, half: float) -> dict:
    b = SeqBench(c, ext, corner, workdir, half)
    try:
        leakage, static = state_leakage(b)
        arc, clk_e, d_e, cap = clock_to_q(b, static)
        cons, far = constraints.setup_hold(b)
    finally:
        b.close()
    n_c = len(CONSTRAINT_SLEWS_NS)
    tables = {}
    for (kind, d, i, j), v in cons.items():
        tables.setdefault(kind, {}).setdefault(f"{d}_constraint", [[None] * n_c for _ in range(n_c)])[i][j] = v
    timing = [{"related_pin": CLOCK_PIN, "timing_sense": "non_unate", "timing_type": "rising_edge",
               "edges": [], **arc}]
    pins = {
        CLOCK_PIN: {"direction": "input", "clock": True,
                    "power": {"rise_power": clk_e["rise"], "fall_power": clk_e["fall"]}},
        "D": {"direction": "input", "power": {"rise_power": d_e["rise"], "fall_power": d_e["fall"]},
              "constraints": [{"related_pin": CLOCK_PIN, "timing_type": f"{kind}_rising", **tables[kind]}
                              for kind in ("hold", "setup")]},
        "Q": {"direction": "output", "function": "IQ", "three_state": None, "timing": timing,
              "max_capacitance": max_capacitance(b.loads, timing)},
    }
    for p in (CLOCK_PIN, "D"):
        pins[p].update(pin_capacitance(cap[p]))
    return {"cell": c.name, "corner": corner.name, "pins": pins, "leakage": leakage,
            "ff": {"iq": "IQ", "iqn": "IQN", "next_state": "D", "clocked_on": CLOCK_PIN},
            "loads": list(b.loads), "drive": drive(c), "constraint_slews": list(CONSTRAINT_SLEWS_NS),
            "constraint_reference_ns": {" ".join(map(str, pt)): round(v * 1e9, 6) for pt, v in far.items()},
            "runs": b.runs}


def state_leakage(b: SeqBench) -> tuple[list, dict]:
    """Leakage (nW, every source) of each (D, CLK, Q) state, and the supplies' static power (W)
    of each state for the energy tables. Each copy starts from Q (nodeset) with CLK low and
    D = Q; for CLK = 1 the clock rises (storing D = Q), then D takes its level; it rests
    LEAK_SETTLE_NS with the step free to grow; the currents at the last time point count."""
    c, vdd, vmid, tm, loads = b.c, b.corner.vdd, b.corner.vmid, b.tm, b.loads
    states = [dict(zip(("D", CLOCK_PIN, "Q"), st)) for st in itertools.product("01", repeat=3)]
    leak = {}
    r = SLEWS_NS[0] / 0.6
    long = 10 * LEAK_SETTLE_NS
    for batch in b.batches(states, lambda st: int(st["Q"])):
        K = []
        for tag, st in batch:
            q, dv, ck = (vdd * int(st[p]) for p in ("Q", "D", CLOCK_PIN))
            K.append(f"alter c_{tag} = {loads[0]:g}p")
            K.append(f"alter @vc_{tag}[pulse] = {pulse_vec(0.0, ck, tm.TE, r, long, 2 * long)}")
            K.append(f"alter @vd_{tag}[pulse] = {pulse_vec(q, dv, tm.TF, r, long, 2 * long)}")
        data = b.run(batch, K, f"tran 10p {LEAK_SETTLE_NS:g}n 0 {LEAK_SETTLE_NS / 20:g}n",
                     [f"i(vdd_{tag}) i(vmid_{tag}) i(vc_{tag}) i(vd_{tag}) v(q_{tag})" for tag, _ in batch])
        for tag, st in batch:
            vq = data[f"v(q_{tag})"][-1]
            if abs(vq - vdd * int(st["Q"])) > 0.05 * vdd:
                raise CharError(f"{c.name}: leakage state D={st['D']} CLK={st[CLOCK_PIN]} did not "
                                f"hold Q = {st['Q']}: v(Q) = {vq:.3g} V")
            pw = -(vdd * data[f"i(vdd_{tag})"][-1] + vmid * data[f"i(vmid_{tag})"][-1])
            half_way = -(vdd * value_at(data["time"], data[f"i(vdd_{tag})"], LEAK_SETTLE_NS * 0.5e-9)
                         + vmid * value_at(data["time"], data[f"i(vmid_{tag})"], LEAK_SETTLE_NS * 0.5e-9))
            if abs(pw - half_way) > 0.01 * abs(pw) + 1e-15:
                raise CharError(f"{c.name}: leakage of state {st} still moving after {LEAK_SETTLE_NS:g} ns "
                                f"({half_way:.4g} W -> {pw:.4g} W)")
            # dissipated in the cell: the supplies and the D and CLK drivers
            every = pw - vdd * (int(st["D"]) * data[f"i(vd_{tag})"][-1]
                                + int(st[CLOCK_PIN]) * data[f"i(vc_{tag})"][-1])
            leak[tuple(sorted(st.items()))] = {"state": st, "nW": max(every * 1e9, 0.0), "supplies_w": pw}
    static = {k: v.pop("supplies_w") for k, v in leak.items()}
    return [leak[k] for k in sorted(leak)], static


def clock_to_q(b: SeqBench, static: dict):
    """CLK->Q tables, the clock-only energy and the D pin's, per CLK slew: a copy per Q direction
    and load, and two with D = Q (the clock toggles and Q does not change)."""
    c, vdd, vmid, tm, loads, tmax = b.c, b.corner.vdd, b.corner.vmid, b.tm, b.loads, b.tmax

    def p_static(d, ck, q) -> float:
        """Static power (W) of the supplies in state (D, CLK, Q)."""
        return static[tuple(sorted({"D": str(d), CLOCK_PIN: str(ck), "Q": str(q)}.items()))]

    n_s, n_l = len(SLEWS_NS), len(loads)
    arc = {k: [[None] * n_l for _ in range(n_s)] for k in
           ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    clk_e = {"rise": [], "fall": []}
    d_e = {"rise": [], "fall": []}
    cap = {CLOCK_PIN: {"rise": [], "fall": []}, "D": {"rise": [], "fall": []}}
    te, tf, end = tm.TE * 1e-9, tm.TF * 1e-9, tm.END * 1e-9
    items = [("clk", "0", 0), ("clk", "1", 0)] + [("arc", d, j) for d in ("rise", "fall") for j in range(n_l)]
    q_of = lambda x: (x[1] == "1") if x[0] == "clk" else (x[1] == "fall")  # noqa: E731
    for i, slew in enumerate(SLEWS_NS):
        got = {}
        for batch in b.batches(items, q_of):
            K = []
            for tag, (kind, d, j) in batch:
                K += [f"alter c_{tag} = {loads[j]:g}p", f"alter @vc_{tag}[pulse] = {tm.clk(vdd, slew)}"]
                if kind == "clk":
                    K.append(f"alter @vd_{tag}[pulse] = {const(vdd * int(d))}")
                else:
                    v0, v1 = (0.0, vdd) if d == "rise" else (vdd, 0.0)
                    K.append(f"alter @vd_{tag}[pulse] = {tm.data(v0, v1, slew, slew, -tm.W)}")
            data = b.run(batch, K, f"tran 1p {tm.END:.9g}n 0 {tmax}",
                         ["v(q_{0}) i(vc_{0}) i(vd_{0}) i(vdd_{0}) i(vmid_{0})".format(tag) for tag, _ in batch])
            t = data["time"]
            for tag, it in batch:
                pwr = [-(vdd * x + vmid * y) for x, y in zip(data[f"i(vdd_{tag})"], data[f"i(vmid_{tag})"])]
                got[it] = (t, data[f"v(q_{tag})"], pwr, data[f"i(vc_{tag})"], data[f"i(vd_{tag})"])

        def energy(g, a, b, mid, before, after):
            """Supply energy over [a, b] minus the static power of the state before the
            input's 50% point ``mid`` and of the state after it."""
            t, pwr = g[0], g[2]
            return internal_energy(integral(t, pwr, a, b), p_static(*before), p_static(*after), a, mid, b, 0.0)
        c50 = tm.te50(slew) * 1e-9                   # the clock's rising 50% point
        f50 = c50 + tm.H * 1e-9                      # and its falling one
        er, ef = [], []
        for lv in "01":
            g = got[("clk", lv, 0)]
            t, q = g[0], g[1]
            for when in (te, tf, end - 2e-12):
                if abs(value_at(t, q, when) - vdd * int(lv)) > 0.05 * vdd:
                    raise CharError(f"{c.name}: Q moved with D = Q = {lv} (state not held)")
            er.append(energy(g, te, tf, c50, (lv, 0, lv), (lv, 1, lv)))
            ef.append(energy(g, tf, end, f50, (lv, 1, lv), (lv, 0, lv)))
            cap[CLOCK_PIN]["rise"].append(edge_capacitance(-integral(t, g[3], te, tf), vdd))
            cap[CLOCK_PIN]["fall"].append(edge_capacitance(-integral(t, g[3], tf, end), -vdd))
        clk_e["rise"].append(mean(er) * 1e12)
        clk_e["fall"].append(mean(ef) * 1e12)
        for d in ("rise", "fall"):
            v0, v1 = (0.0, vdd) if d == "rise" else (vdd, 0.0)
            for j in range(n_l):
                g = got[("arc", d, j)]
                t, q = g[0], g[1]
                m = edge(t, q, te, slew, (v0, v1))
                q_end = value_at(t, q, tf - 2e-12)
                if m is None or not settled(q_end, v0, v1):
                    raise Unsettled(f"slew {slew} load {loads[j]}: Q does not settle before CLK falls")
                cl = loads[j] * 1e-12
                b0, b1 = int(v0 > 0), int(v1 > 0)
                arc[f"cell_{d}"][i][j] = m["delay"] * 1e9
                arc[f"{d}_transition"][i][j] = m["transition"] * 1e9
                arc[f"{d}_power"][i][j] = ((energy(g, te, tf, c50, (b1, 0, b0), (b1, 1, b1))
                                            - load_energy(cl, v0, q_end, v1, False)) * 1e12 - clk_e["rise"][-1])
                if j == 0:   # the D edge, W before the clock edge, CLK low (the master follows D)
                    a = (tm.te50(slew) - tm.W - slew / 0.6 / 2) * 1e-9
                    d_e[d].append(energy(g, a, te, a + slew / 0.6 / 2 * 1e-9, (b0, 0, b0),
                                         (b1, 0, b0)) * 1e12)
                    cap["D"][d].append(edge_capacitance(-integral(t, g[4], a, te), v1 - v0))

    return arc, clk_e, d_e, cap
