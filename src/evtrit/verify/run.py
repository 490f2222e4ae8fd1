"""Running an EDA tool in a work directory and keeping its log."""
from __future__ import annotations

import os
import platform
import shutil
import subprocess
import tempfile
from pathlib import Path

from .. import pdk
from ..geom import write_text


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


def put_spiceinit(folder: Path, text: str) -> None:
    """The .spiceinit that every ngspice run in ``folder`` reads: written whole (a new file
    renamed onto the old one) and only where it differs, so that a run starting beside another
    never reads it empty or cut short."""
    init = Path(folder) / ".spiceinit"
    if not init.is_file() or init.read_text() != text:
        write_text(init, text)


def run(cmd: list[str], cwd: Path, log: str, timeout: int = 1800, env: dict | None = None,
        spiceinit: str = SPICEINIT) -> str:
    cwd.mkdir(parents=True, exist_ok=True)
    if cmd[0] == "ngspice":
        put_spiceinit(cwd, spiceinit)
    try:
        p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True, timeout=timeout, env=env)
    except FileNotFoundError:
        raise ToolError(f"{cmd[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ToolError(f"{cmd[0]} timed out after {timeout} s in {cwd}") from None
    (cwd / log).write_text(p.stdout)
    return p.stdout


def _magic_args(script: str) -> list[str]:
    """Magic's options for a batch run of ``script`` with the kit's set-up (after the program)."""
    return ["-dnull", "-noconsole", "-rcfile", str(pdk.tech_file(pdk.MAGICRC)), script]


def magic(script: Path, cwd: Path, log: str) -> str:
    return run(["magic", *_magic_args(str(script))], cwd, log)


# Magic's resistance extraction sums each node's capacitance in single precision, in an order
# that follows its objects' memory addresses: the same layout gives node capacitances that differ
# in the sixth digit from one run to the next, now and then one printed digit of the parasitic
# netlist (sti_subrail: one extraction in about twenty), and from it one printed digit of the
# Liberty. With the address space laid out without randomization (setarch -R), the same
# environment, a private folder of the same path length and relative file names, the layout
# of its memory, and so its output, is the same in every run (the fixed run below).
PRIVATE_PREFIX = "evtrit-magic-"        # /tmp/evtrit-magic-XXXXXXXX: every run's path has one length


def magic_fixed(script: str, inputs: dict[str, Path], workdir: Path, log: str) -> str:
    """Magic on ``script`` (a Tcl text that names its files relative to its folder) in a private
    folder under /tmp holding ``inputs`` (name in the folder -> file), with no address
    randomization and an environment of the kit's variables alone; every file the run writes is
    copied into ``workdir`` with the script and the log. Returns the log."""
    exe = shutil.which("magic")
    if exe is None:
        raise ToolError("magic is not on PATH")
    if shutil.which("setarch") is None:
        raise ToolError("setarch (util-linux) is not on PATH")
    workdir.mkdir(parents=True, exist_ok=True)
    args = _magic_args("run.tcl")
    with tempfile.TemporaryDirectory(prefix=PRIVATE_PREFIX, dir="/tmp") as tmp:
        t = Path(tmp)
        for name, src in inputs.items():
            shutil.copyfile(src, t / name)
        (t / "run.tcl").write_text(script)
        env = {"PATH": os.defpath, "HOME": tmp, "PDK_ROOT": str(pdk.pdk_root()), "PDK": pdk.pdk_name()}
        out = run(["setarch", platform.machine(), "-R", exe, *args], t, log, env=env)
        for f in t.iterdir():
            if f.is_file() and f.name not in inputs:
                shutil.copyfile(f, workdir / f.name)
    return out
