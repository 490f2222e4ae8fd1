"""Running an EDA tool in a work directory and keeping its log."""
from __future__ import annotations

import subprocess
from pathlib import Path

from .. import pdk


class ToolError(RuntimeError):
    pass


# ngspice (OpenMP build) evaluates devices on 2 threads by default; the second thread mostly
# spins, costing ~40 % more CPU for no gain on our decks while the benches already run one
# process per core. Every ngspice run reads this from its work directory.
SPICEINIT = "* written by evtrit: one thread per ngspice process\nset num_threads=1\n"
# Large extracted netlists (the structures: thousands of kit devices) load in a time quadratic in
# the device count under ngspice's default compatibility mode (a 32-stage sti_subrail chain did
# not finish loading in 10 minutes); the kit's own spinit (libs.tech/combined/spinit) settings
# make it linear (14 s). Cells keep SPICEINIT: their characterized numbers stay as committed.
SPICEINIT_LARGE = SPICEINIT + "* the kit's spinit: HSPICE compatibility, no model checks\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def run(cmd: list[str], cwd: Path, log: str, timeout: int = 1800, env: dict | None = None,
        spiceinit: str = SPICEINIT) -> str:
    cwd.mkdir(parents=True, exist_ok=True)
    if cmd[0] == "ngspice":
        init = cwd / ".spiceinit"
        if not init.exists() or init.read_text() != spiceinit:
            init.write_text(spiceinit)
    try:
        p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True, timeout=timeout, env=env)
    except FileNotFoundError:
        raise ToolError(f"{cmd[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ToolError(f"{cmd[0]} timed out after {timeout} s in {cwd}") from None
    (cwd / log).write_text(p.stdout)
    return p.stdout


def magic(script: Path, cwd: Path, log: str) -> str:
    rc = str(pdk.tech_file(pdk.MAGICRC))
    return run(["magic", "-dnull", "-noconsole", "-rcfile", rc, str(script)], cwd, log)
