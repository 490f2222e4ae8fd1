"""Setup and hold of a flip-flop (setup_rising, hold_rising; rise_constraint / fall_constraint for
D rising / falling; index_1 = D transition, index_2 = CLK transition): a separation passes if Q
completes its transition with a CLK->Q delay at most PUSHOUT above the delay with D far from
the edge; the table holds the smallest passing separation, found by a bracketed search."""
from __future__ import annotations

from . import CharError, Unsettled
from .grid import CONSTRAINT_SLEWS_NS
from .waves import crossing, value_at

PUSHOUT = 0.10                           # a setup/hold pass: CLK->Q at most 10% over its reference
SEARCH_NS = 0.002                        # the search ends when the bracket is 2 ps wide
CONSTRAINT_LOAD_INDEX = 1                # Q load of the setup/hold copies: LOADS_X1_PF[1] x drive
SEQ_KINDS = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"))


def capture_delay(t, q, tm, c_slew: float, v0: float, v1: float, vdd: float,
                  t_end: float) -> float | None:
    """CLK->Q delay (s) of the clock edge if Q completes v0 -> v1 (crosses 50% once and is
    within 10% of the swing of v1 at ``t_end``), else None. Q must be at v0 when the edge begins."""
    te = tm.TE * 1e-9
    if abs(value_at(t, q, te) - v0) > 0.1 * vdd:
        raise CharError(f"Q is not at {v0:g} V when the clock edge begins (state not set)")
    mid = (v0 + v1) / 2
    up = v1 > v0
    tc = crossing(t, q, mid, te, up)
    if tc is None or crossing(t, q, mid, tc, not up) is not None:
        return None
    if abs(value_at(t, q, t_end - 2e-12) - v1) > 0.1 * vdd:
        return None
    return tc - tm.te50(c_slew) * 1e-9


def setup_hold(bench) -> tuple[dict, dict]:
    """The smallest passing separation (ns) of every (kind, D direction, D slew index, CLK slew
    index), and the reference CLK->Q delay (s) of each with D far from the edge."""
    c, corner, vdd, tm, loads, tmax = bench.c, bench.corner, bench.corner.vdd, bench.tm, bench.loads, bench.tmax
    points = [(kind, d, a, b) for kind, d in SEQ_KINDS for a in range(len(CONSTRAINT_SLEWS_NS))
              for b in range(len(CONSTRAINT_SLEWS_NS))]

    def levels(kind, d):
        """(D before, D after, Q before the edge, Q after) in volts: D makes its ``d``
        transition before the edge (setup: Q follows) or after it (hold: Q takes the old D)."""
        v0, v1 = (0.0, vdd) if d == "rise" else (vdd, 0.0)
        return (v0, v1, v0, v1) if kind == "setup" else (v0, v1, v1, v0)

    def trial(seps: dict) -> dict:
        """CLK->Q delay (s, or None) of each point at its separation (ns, D before the edge
        for setup, after it for hold)."""
        out = {}
        for batch in bench.batches(sorted(seps), lambda pt: levels(pt[0], pt[1])[2]):
            K = []
            for tag, pt in batch:
                kind, d, a, b = pt
                dv0, dv1, _, _ = levels(kind, d)
                ds, cs = CONSTRAINT_SLEWS_NS[a], CONSTRAINT_SLEWS_NS[b]
                sep = -seps[pt] if kind == "setup" else seps[pt]
                K += [f"alter c_{tag} = {loads[CONSTRAINT_LOAD_INDEX]:g}p",
                      f"alter @vc_{tag}[pulse] = {tm.clk(vdd, cs)}",
                      f"alter @vd_{tag}[pulse] = {tm.data(dv0, dv1, ds, cs, sep)}"]
            data = bench.run(batch, K, f"tran 1p {tm.TF:.9g}n 0 {tmax}", [f"v(q_{tag})" for tag, _ in batch])
            for tag, pt in batch:
                _, _, q0, q1 = levels(pt[0], pt[1])
                out[pt] = capture_delay(data["time"], data[f"v(q_{tag})"], tm, CONSTRAINT_SLEWS_NS[pt[3]],
                                        q0, q1, vdd, tm.TF * 1e-9)
        return out
    far = trial({pt: tm.W for pt in points})
    bad = [pt for pt, v in far.items() if v is None]
    if bad:
        raise Unsettled(f"setup/hold points {bad[:3]} fail with D {tm.W:g} ns from the edge")
    limit = {pt: v * (1 + PUSHOUT) for pt, v in far.items()}
    cons, untested = search(trial, points, limit, far, -tm.W, tm.W)
    if untested:    # the search never tried the failing end: it must fail
        near = trial({pt: -tm.W for pt in untested})
        bad = [pt for pt, v in near.items() if v is not None and v <= limit[pt]]
        if bad:
            raise CharError(f"{c.name} at {corner.name}: setup/hold points {bad[:3]} still pass with "
                            f"D {tm.W:g} ns on the wrong side of the edge (no bracket)")
    return cons, far


def search(trial, points, limit, far, lo0, hi0) -> tuple[dict, list]:
    """Smallest separation (ns) that passes, per point, to SEARCH_NS: a bracket [fail, pass]
    narrowed by regula falsi on g = delay / limit - 1 with the Illinois step where both ends have
    a delay, and by bisection where the failing end has none (Q never completed). ``trial``
    maps {point: separation} to {point: delay s or None}; ``far`` is the delay at ``hi0``.
    ``lo0`` is taken to fail; the points whose failing end is still ``lo0`` untried are returned
    for the caller to check."""
    lo = {pt: [lo0, None] for pt in points}
    hi = {pt: [hi0, far[pt] / limit[pt] - 1] for pt in points}
    side = {pt: 0 for pt in points}
    while True:
        seps = {}
        for pt in points:
            (a, ga), (b, gb) = lo[pt], hi[pt]
            w = b - a
            if w <= SEARCH_NS:
                continue
            x = (a + b) / 2
            if ga is not None and ga > gb:
                x = b - gb * (b - a) / (gb - ga)
            x = min(max(x, a + SEARCH_NS / 2), b - SEARCH_NS / 2)   # at least half the tolerance in
            seps[pt] = x
        if not seps:
            break
        r = trial(seps)
        for pt, x in seps.items():
            g = None if r[pt] is None else r[pt] / limit[pt] - 1
            if g is not None and g <= 0:
                hi[pt] = [x, g]
                if side[pt] == 1 and lo[pt][1] is not None:     # Illinois: the kept end counts half
                    lo[pt][1] /= 2
                side[pt] = 1
            else:
                lo[pt] = [x, g]
                if side[pt] == -1:
                    hi[pt][1] /= 2
                side[pt] = -1
    return ({pt: round(hi[pt][0], 6) for pt in points}, [pt for pt in points if lo[pt][0] == lo0])


