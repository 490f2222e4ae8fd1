"""The simulation side of the checker: extraction, decks, scheduling, records.

One ngspice session per cell and corner (its models, the section's continuous models, load in
a fraction of a second), every point of the cell one transient run in it
(``combinational.part``); one static session per corner for the DC operating points of every
combinational cell; the flip-flop's sessions in ``sequential``. The points of a cell whose
output has not settled within the half period are simulated again with a half period twice as
long, up to SLOW_ROUNDS times (a count, not a time).
Records are plain data (JSON); ``compare`` needs nothing else.
"""
from __future__ import annotations

import os
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from .. import cells as C
from . import combinational as K
from . import decks as D
from . import sequential as S
from . import static as ST
from . import steps

SLOW = 2.0        # half-period factor for the points of a cell that did not settle,
SLOW_ROUNDS = 3   # applied again to the points still not settled, at most this many times


def _size(x: D.Extracted) -> int:
    return sum(1 for ln in x.spice.read_text().splitlines() if ln[:1] in "XRC")


def cost(c, x: D.Extracted, dc: dict | None = None) -> float:
    """Relative simulation cost: copies x netlist size."""
    if c.family == "sequential":
        return 40.0 * _size(x)
    ins, _ = ST.ins_outs(c)
    if not ins or dc is None:
        return len(ST.states(c)) * _size(x) * 0.1
    n = sum(2 if g.cap_only else len(K.points(c.name)) for g in ST.sensitizing(c, dc))
    return n * _size(x)


def _extract(name: str, root: str) -> D.Extracted:
    return D.extract(name, Path(root) / name)


def extract_all(names: list[str], root: Path, jobs: int) -> dict[str, D.Extracted]:
    out = {}
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = {ex.submit(_extract, n, str(root)): n for n in names}
        for f in as_completed(futs):
            out[futs[f]] = f.result()
    return out


def _deck(corner: D.Corner, title: str, cells: list, xs: dict, parts: list) -> list[str]:
    L = D.header(corner, title) + [f".include {xs[c.name].spice}" for c in cells]
    lets, pulls = [], []
    for p in parts:
        L += p.elements
        lets += p.op_lets
        pulls += p.pulls
    ctl = [".control"]
    if lets:
        L.append("VPULL vpull 0 0")
        ctl += ["op"] + lets + _prints([ln.split()[1] for ln in lets])
    if pulls:
        ctl += [f"alter {r} = {ST.PULL_OHM:g}" for r, _, _ in pulls]
        for tag, v in (("dn", 0.0), ("up", corner.vdd)):
            pl = [f"let {tag}_{n} = v({node})" for _, n, node in pulls]
            ctl += [f"alter vpull dc = {v:g}", "op"] + pl + _prints([ln.split()[1] for ln in pl])
    tstop = max([p.tstop for p in parts] + [0.0])
    for i in range(max([len(p.runs) for p in parts] + [0])):
        # run i of every cell at once: each sets its copies, then one tran, then the measurements
        run = [p.runs[i] for p in parts if i < len(p.runs)]
        ctl += [a for alters, _ in run for a in alters] + [f"tran {D.TSTEP} {tstop:g}n"]
        ctl += [m for _, meas in run for m in meas] + ["destroy all"]
    return L + ctl + ["echo evtrit_done", ".endc"]


def _prints(names: list[str]) -> list[str]:
    return [f"print {' '.join(names[i:i + 10])}" for i in range(0, len(names), 10)]


def run_static(names: list[str], xs: dict, corner: D.Corner, workdir: str) -> dict:
    """One session of static copies of the cells: their DC records."""
    os.environ["OMP_NUM_THREADS"] = "1"
    cells = [C.get(n) for n in names]
    parts = [ST.static_part(c, xs[c.name], corner, f"c{i}") for i, c in enumerate(cells)]
    vals = D.run(_deck(corner, "static", cells, xs, parts), Path(workdir), "static")
    return {c.name: ST.analyse_static(c, corner, p.info, vals) for c, p in zip(cells, parts)}


def run_batch(names: list[str], xs: dict, corner: D.Corner, workdir: str, dcs: dict, H: float | None = None,
              first: dict | None = None) -> dict:
    """Transient records of the cells; with ``first`` (their records of a first run) only the
    points that did not settle there, with the half period H."""
    os.environ["OMP_NUM_THREADS"] = "1"
    cells = [C.get(n) for n in names]
    only = {n: set(first[n]["unsettled_tags"]) for n in names} if first else {n: None for n in names}
    parts = [K.part(c, xs[c.name], corner, f"c{i}", dcs[c.name], H, only[c.name]) for i, c in enumerate(cells)]
    tag = "tran_" + "_".join(names) if len(names) <= 3 else f"tran_{names[0]}_{len(names)}"
    vals = D.run(_deck(corner, "batch " + " ".join(names), cells, xs, parts), Path(workdir),
                 tag[:80] + (f"_h{H:g}" if H else ""))
    out = {}
    for c, p in zip(cells, parts):
        r = K.analyse(c, corner, p.info, vals, dcs[c.name], first[c.name]["passflags"] if first else None)
        if first:
            r["unsettled_only"] = sorted(only[c.name])
            r = K.merge(first[c.name], r)
        out[c.name] = r
    return out


def run_dff(kind: str, x, corner: D.Corner, workdir: str, tests=None) -> dict:
    os.environ["OMP_NUM_THREADS"] = "1"
    if kind == "main":
        return {**S.measure_main(x, corner, workdir), "sequence": steps.measure(x, corner, workdir)}
    return S.measure_constraints(x, corner, workdir, tests)


def measure(names: list[str], corners: list[D.Corner], workdir: Path, jobs: int = 2,
            probes: dict | None = None, xs: dict | None = None, log=print) -> list[dict]:
    """Records of the given cells at the given corners. ``probes``: {corner name: setup/hold
    tests} for the flip-flop (from ``sequential.probes`` of the Liberty under test); without
    them its constraints and leakage are not simulated. Per corner: one session of static copies
    of every combinational cell (DC operating points: levels, leakage, sensitizing states), then
    the transient sessions; the flip-flop's sessions run alongside."""
    t0 = time.time()
    workdir = Path(workdir).resolve()
    xs = xs or extract_all(names, workdir / "extract", jobs)
    log(f"libcheck: extracted {len(names)} cells in {time.time() - t0:.1f} s")
    seq = [n for n in names if C.get(n).family == "sequential"]
    comb = [n for n in names if n not in seq]
    recs: dict[tuple[str, str], dict] = {}
    dcs: dict[str, dict] = {}
    # a task: (priority, kind, what, corner); the most expensive pending task runs first (the
    # DC sessions before everything, since the transient tasks wait for them), at most ``jobs``
    # sessions at a time; the points of a session's cells that did not settle run again as soon
    # as it ends
    pending = []
    for cor in corners:
        if comb:
            pending.append((1e12, "static", comb, cor))
        for n in seq:
            pending.append((cost(C.get(n), xs[n]), "dff_main", n, cor))
            if probes is not None and cor.name in probes:
                pending.append((cost(C.get(n), xs[n]) / 2, "dff_cons", n, cor))
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = {}

        def submit(kind, what, cor):
            wd = str(workdir / cor.name)
            if kind == "static":
                f = ex.submit(run_static, what, xs, cor, wd)
            elif kind == "tran":
                f = ex.submit(run_batch, what, xs, cor, wd, dcs[cor.name])
            elif kind == "slow":
                names, H = what
                f = ex.submit(run_batch, names, xs, cor, wd, dcs[cor.name], H, {n: recs[(n, cor.name)] for n in names})
            elif kind == "dff_main":
                f = ex.submit(run_dff, "main", xs[what], cor, wd)
            else:
                f = ex.submit(run_dff, "cons", xs[what], cor, wd, probes[cor.name])
            futs[f] = (kind, what, cor)

        def dispatch():
            pending.sort(key=lambda t: (-t[0], t[1], t[3].name, str(t[2])))
            while pending and len(futs) < max(1, jobs):
                _, kind, what, cor = pending.pop(0)
                submit(kind, what, cor)
        dispatch()
        while futs:
            f = next(as_completed(futs))
            kind, what, cor = futs.pop(f)
            res = f.result()
            if kind == "static":
                dcs[cor.name] = res
                trans = {}
                for n, r in res.items():
                    c = C.get(n)
                    if ST.ins_outs(c)[0]:
                        trans[n] = cost(c, xs[n], r)
                    else:
                        recs[(n, cor.name)] = {**r, "arcs": {}, "caps": {}, "errors": [], "maxtran": {}}
                for n, w in trans.items():
                    pending.append((w, "tran", [n], cor))
                log(f"libcheck: [{time.time() - t0:6.1f} s] {cor.name} DC operating points of {len(what)} cells")
            elif kind in ("tran", "slow"):
                recs.update({(n, cor.name): r for n, r in res.items()})
                H = what[1] if kind == "slow" else K.half_period(cor)
                late = [n for n, r in res.items() if r["unsettled"]]
                more = late and H < K.half_period(cor) * SLOW ** SLOW_ROUNDS * (1 - 1e-9)
                done = what[0] if kind == "slow" else what
                log(f"libcheck: [{time.time() - t0:6.1f} s] {cor.name} {kind} {' '.join(done)} (half period {H:g} ns)"
                    + (f" (not settled: again with {SLOW * H:g} ns: {' '.join(late)})" if more else ""))
                if more:
                    pending.append((sum(len(recs[(n, cor.name)]["unsettled_tags"]) * _size(xs[n]) for n in late),
                                    "slow", (late, SLOW * H), cor))
            else:
                r = recs.setdefault((what, cor.name), {"cell": what, "corner": cor.name, "kind": "sequential",
                                                       "errors": []})
                r["errors"] = r.get("errors", []) + res.pop("errors", [])
                r.update(res)
                log(f"libcheck: [{time.time() - t0:6.1f} s] {cor.name} {kind} {what}")
            dispatch()
    for (n, _), r in recs.items():
        r.update(ST.declaration(C.get(n), xs[n]))
    return [recs[(n, c.name)] for c in corners for n in names if (n, c.name) in recs]
