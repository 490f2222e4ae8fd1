"""The simulator side: a cell's extracted netlist (flow.extracted: Magic, with R and C) in a
canonical order, and one interactive ngspice session per cell and corner; PULSE vectors for
``alter``."""
from __future__ import annotations

import subprocess
import threading
from pathlib import Path

from ..verify import spice
from . import CharError

# time step: the truncation-error control is tightened (trtol 0.5, default 7) instead of forcing
# a small fixed step: against a 0.5 ps step the tables differ by < 1% (delay) and < 2.5%
# (transition, power) at 30x fewer time points; idle time between edges then costs little.
STEPS_PER_HALF = 300     # largest time step = a binary cell's half period / 300 (20-27 ps)
TRTOL = 0.5

def canonical_netlist(pex: Path, out: Path) -> tuple[Path, list[str]]:
    """The extracted netlist with its elements sorted and renamed (R and C terminals in order):
    Magic writes the same parasitics in a different order from one extraction to the next, and
    the order moves pA currents and the bracketed search's near-boundary trials in the last
    printed digit. The same circuit gives the same deck, hence the same bytes. Returns the file
    and its (sorted) subcircuit ports."""
    head, elems, tail, ports = [], [], [], []
    for ln in Path(pex).read_text().splitlines():
        f = ln.split()
        if f and f[0].lower() == ".subckt":
            ports = sorted(f[2:])
            head.append(" ".join([f[0], f[1]] + ports))
            continue
        if not f or f[0].startswith(("*", ".")):
            (tail if elems else head).append(ln)
            continue
        if f[0].startswith("+") or tail:
            raise CharError(f"{pex}: unexpected line for canonical ordering: {ln!r}")
        kind = f[0][0].upper()
        if kind not in "RCX":
            raise CharError(f"{pex}: unexpected element {f[0]}")
        rest = (sorted(f[1:3]) + f[3:]) if kind in "RC" and len(f) == 4 else f[1:]
        elems.append((kind, tuple(rest)))
    elems.sort()
    count: dict[str, int] = {}
    body = []
    for kind, rest in elems:
        n = count.get(kind, 0)
        count[kind] = n + 1
        body.append(f"{kind}{n} " + " ".join(rest))
    if not ports:
        raise CharError(f"{pex}: no .subckt line")
    Path(out).write_text("\n".join(head + body + tail) + "\n")
    return Path(out), ports


class Session:
    """One ngspice in pipe mode (``ngspice -p``, then ``source deck``): commands in, output back
    up to a marker. The models load once; every output is checked for the simulator's errors
    as run_deck does, and the whole conversation is kept in <name>.log."""

    def __init__(self, text: str, workdir: Path, name: str, timeout_s: float = 3600):
        workdir = Path(workdir).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / f"{name}.sp").write_text(text)
        self.name = name
        self.log = open(workdir / f"{name}.log", "w")
        try:
            self.p = subprocess.Popen(["ngspice", "-p"], cwd=workdir, text=True,
                                      stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                      stderr=subprocess.STDOUT, bufsize=1)
        except FileNotFoundError:
            self.log.close()
            raise CharError("ngspice is not on PATH") from None
        self.timer = threading.Timer(timeout_s, self.p.kill)
        self.timer.daemon = True
        self.timer.start()
        self.n = 0
        try:
            # one OpenMP thread: the kit's ngspice defaults to 2, which in pipe mode keep a
            # second core busy-waiting for little gain (the pool already uses the cores)
            self.cmd(["set num_threads=1", f"source {name}.sp"])
        except BaseException:
            self.close()
            raise

    def cmd(self, lines: list[str]) -> str:
        self.n += 1
        mark = f"EVTRIT_DONE_{self.n}"
        self.p.stdin.write("\n".join(list(lines) + [f"echo {mark}"]) + "\n")
        self.p.stdin.flush()
        out = []
        for ln in self.p.stdout:
            out.append(ln)
            if ln.strip() == mark:
                break
        else:
            self.log.write("".join(out))
            raise CharError(f"ngspice ({self.name}) ended before {mark}")
        text = "".join(out)
        self.log.write(text)
        low = text.lower()
        for bad in spice._FATAL:
            if bad.lower() in low:
                line = next((ln for ln in text.splitlines() if bad.lower() in ln.lower()), bad)
                raise CharError(f"ngspice ({self.name}): {line.strip()}")
        return text

    def close(self):
        try:
            if self.p.poll() is None:
                self.p.stdin.write("quit\n")
                self.p.stdin.close()
                self.p.wait(timeout=60)
        except (OSError, ValueError, Exception):
            pass
        finally:
            self.timer.cancel()
            if self.p.poll() is None:
                self.p.kill()
                self.p.wait()
            self.log.close()


def pulse_vec(v1: float, v2: float, td: float, r: float, pw: float, per: float) -> str:
    """A PULSE vector for ``alter`` (times in ns with 9 digits: the search works at 1 ps)."""
    return f"[ {v1:.6g} {v2:.6g} {td:.9g}n {r:.9g}n {r:.9g}n {pw:.9g}n {per:.9g}n ]"


def const(v: float) -> str:
    return pulse_vec(v, v, 1.0, 1.0, 1.0, 4.0)
