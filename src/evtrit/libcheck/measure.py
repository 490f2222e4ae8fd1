"""The simulation side of the checker: extraction, batch decks, scheduling, records.

Loading the kit's model library costs ngspice about 8 s per session on this machine, more than
most cells' own simulation, so the combinational cells of a corner share a few sessions (each
cell's copies carry their own name prefix; all edges fall at the same times, so the copies share
their time steps). The flip-flop has its own two sessions per corner (``sequential``). A cell
whose output has not settled within the half period is simulated again with a 5x longer one.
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

SLOW = 5.0       # half-period factor for cells that did not settle


def _size(x: D.Extracted) -> int:
    return sum(1 for ln in x.spice.read_text().splitlines() if ln[:1] in "XRC")


def cost(c, x: D.Extracted) -> float:
    if c.family == "sequential":
        return 40.0 * _size(x)
    ins, outs = K.ins_outs(c)
    n = len(K.states(c)) + (sum(2 if g.cap_only else len(K.points(c.name)) for g in K.groups(c)) if ins else 0)
    return n * _size(x) * (1 + len(c.ternary_pins))


def _extract(name: str, root: str) -> D.Extracted:
    return D.extract(name, Path(root) / name)


def extract_all(names: list[str], root: Path, jobs: int) -> dict[str, D.Extracted]:
    out = {}
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = {ex.submit(_extract, n, str(root)): n for n in names}
        for f in as_completed(futs):
            out[futs[f]] = f.result()
    return out


def batch_deck(cells: list, xs: dict, corner: D.Corner, H: float | None = None):
    L = D.header(corner, "batch " + " ".join(c.name for c in cells))
    L += [f".include {xs[c.name].spice}" for c in cells]
    parts = [K.part(c, xs[c.name], corner, f"c{i}", H) for i, c in enumerate(cells)]
    lets, pulls, meas = [], [], []
    for p in parts:
        L += p.elements
        lets += p.op_lets
        pulls += p.pulls
        meas += p.meas
    L.append("VPULL vpull 0 0")
    ctl = [".control", "op"] + lets + _prints([ln.split()[1] for ln in lets])
    if pulls:
        ctl += [f"alter {r} = {K.PULL_OHM:g}" for r, _, _ in pulls]
        for tag, v in (("dn", 0.0), ("up", corner.vdd)):
            pl = [f"let {tag}_{n} = v({node})" for _, n, node in pulls]
            ctl += [f"alter vpull dc = {v:g}", "op"] + pl + _prints([ln.split()[1] for ln in pl])
        ctl += [f"alter {r} = 1e15" for r, _, _ in pulls]
    tstop = max(p.tstop for p in parts)
    if tstop:
        ctl += [f"tran {K.TSTEP} {tstop:g}n"] + meas
    ctl += ["echo evtrit_done", ".endc"]
    return L + ctl, parts


def _prints(names: list[str]) -> list[str]:
    return [f"print {' '.join(names[i:i + 10])}" for i in range(0, len(names), 10)]


def run_batch(names: list[str], xs: dict, corner: D.Corner, workdir: str, H: float | None = None) -> dict:
    os.environ["OMP_NUM_THREADS"] = "1"
    cells = [C.get(n) for n in names]
    lines, parts = batch_deck(cells, xs, corner, H)
    tag = "batch_" + "_".join(names) if len(names) <= 3 else f"batch_{names[0]}_{len(names)}"
    vals = D.run(lines, Path(workdir), tag[:80] + ("_slow" if H else ""))
    return {c.name: K.analyse(c, corner, p.info, vals) for c, p in zip(cells, parts)}


def run_dff(kind: str, x, corner: D.Corner, workdir: str, tests=None) -> dict:
    os.environ["OMP_NUM_THREADS"] = "1"
    if kind == "main":
        return S.measure_main(x, corner, workdir)
    return S.measure_constraints(x, corner, workdir, tests)


def _chunks(items: list[tuple[str, float]], k: int) -> list[list[str]]:
    """Longest-processing-time split into k lists of similar cost."""
    bins = [[0.0, []] for _ in range(max(1, k))]
    for n, w in sorted(items, key=lambda t: -t[1]):
        b = min(bins, key=lambda b: b[0])
        b[0] += w
        b[1].append(n)
    return [sorted(b[1]) for b in bins if b[1]]


def measure(names: list[str], corners: list[D.Corner], workdir: Path, jobs: int = 2,
            probes: dict | None = None, xs: dict | None = None, chunks: int | None = None,
            log=print) -> list[dict]:
    """Records of the given cells at the given corners. ``probes``: {corner name: setup/hold
    tests} for the flip-flop (from ``sequential.probes`` of the Liberty under test); without
    them its constraints and leakage are not simulated."""
    t0 = time.time()
    workdir = Path(workdir).resolve()
    xs = xs or extract_all(names, workdir / "extract", jobs)
    log(f"libcheck: extracted {len(names)} cells in {time.time() - t0:.1f} s")
    seq = [n for n in names if C.get(n).family == "sequential"]
    comb = [n for n in names if n not in seq]
    k = chunks or max(1, jobs // max(1, len(corners)))
    tasks = []
    for cor in corners:
        wd = str(workdir / cor.name)
        for ch in _chunks([(n, cost(C.get(n), xs[n])) for n in comb], k):
            tasks.append((sum(cost(C.get(n), xs[n]) for n in ch), ("batch", ch, cor, wd)))
        for n in seq:
            tasks.append((cost(C.get(n), xs[n]), ("dff_main", n, cor, wd)))
            if probes is not None and cor.name in probes:
                tasks.append((cost(C.get(n), xs[n]) / 2, ("dff_cons", n, cor, wd)))
    recs: dict[tuple[str, str], dict] = {}
    slow: dict[str, list[str]] = {}
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = {}

        def submit(task):
            kind, what, cor, wd = task
            if kind == "batch":
                f = ex.submit(run_batch, what, xs, cor, wd)
            elif kind == "slow":
                f = ex.submit(run_batch, what, xs, cor, wd, K.half_period(cor) * SLOW)
            elif kind == "dff_main":
                f = ex.submit(run_dff, "main", xs[what], cor, wd)
            else:
                f = ex.submit(run_dff, "cons", xs[what], cor, wd, probes[cor.name])
            futs[f] = task
        for _, task in sorted(tasks, key=lambda t: -t[0]):
            submit(task)
        while futs:
            f = next(as_completed(futs))
            kind, what, cor, wd = futs.pop(f)
            res = f.result()
            if kind in ("batch", "slow"):
                again = []
                for n, r in res.items():
                    if r["unsettled"] and kind == "batch":
                        again.append(n)
                    else:
                        recs[(n, cor.name)] = r
                if again:
                    submit(("slow", again, cor, wd))
                    slow.setdefault(cor.name, []).extend(again)
                log(f"libcheck: [{time.time() - t0:6.1f} s] {cor.name} {kind} {' '.join(what)}"
                    + (f" (not settled, again with a {SLOW:g}x half period: {' '.join(again)})" if again else ""))
            else:
                r = recs.setdefault((what, cor.name), {"cell": what, "corner": cor.name, "kind": "sequential",
                                                       "errors": []})
                r["errors"] = r.get("errors", []) + res.pop("errors", [])
                r.update(res)
                log(f"libcheck: [{time.time() - t0:6.1f} s] {cor.name} {kind} {what}")
    return [recs[(n, c.name)] for c in corners for n in names if (n, c.name) in recs]
