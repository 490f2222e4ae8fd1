"""Routing benchmark (spec, Targets: a real block routes as fast as it does on the kit's library).

    python -m evtrit.routebench [--build build] [--kit/--no-kit] [-j N] [--timeout S] [--rtl V]

The gcd design of OpenROAD-flow-scripts ($FLOW_HOME/designs/src/gcd/gcd.v, read at run time) is
placed and routed twice on the same cores:
  ours  synthesized onto our binary cells (flow/yosys/synth.tcl, lib/evtrit__tt_025C_1v80.lib),
        constrained by tests/cases/gcd.sdc and run through evtrit.block (OpenROAD, STA, DRC, LVS);
  kit   OpenROAD-flow-scripts' own gcd on sky130hd (make -f $FLOW_HOME/Makefile ...).
The figure compared is OpenROAD's wall time from the floorplan to the routed block: the sum of
flow.tcl's stages (evtrit.block PR_STAGES) for ours, the sum of the steps 2_1_floorplan ..
5_2_route (each log's `Elapsed time`) for the kit. Everything runs under <build>/routebench/;
the summary goes to reports/routing.md.
"""
from __future__ import annotations

import argparse
import datetime
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

from . import block, cells, pdk
from .cli import Parser, UsageError
from .geom import write_text
from .verify.run import ToolError

REPO = block.REPO
SYNTH = REPO / "flow" / "yosys" / "synth.tcl"
EQUIV = REPO / "flow" / "yosys" / "equiv.tcl"
# clock cycles of the bounded proof that a synthesized netlist computes its RTL (every input
# sequence, reset or not): a difference first visible later is not seen (tests/test_routebench.py);
# gcd's proof takes about 6 s, and a NAND mapped where a NOR belongs fails it within 2 cycles
EQUIV_DEPTH = 6
SDC = block.CASES / "gcd.sdc"
LIBERTY = block.LIB / "evtrit__tt_025C_1v80.lib"
REPORT = REPO / "reports" / "routing.md"
TOP = "gcd"
FIRST_STEP, LAST_STEP = (2, 1), (5, 2)      # 2_1_floorplan .. 5_2_route


def log(msg: str) -> None:
    print(f"[routebench] {msg}", flush=True)


# ---- synthesis onto our library ------------------------------------------------------------------
def yosys(script: Path, logf: Path, **inputs) -> subprocess.CompletedProcess:
    """One flow/yosys script with its inputs (block.tool_env; abc wants a short TMPDIR), run in
    the log's folder; its output is written to ``logf``."""
    env = dict(block.tool_env(**inputs), TMPDIR="/tmp")
    p = subprocess.run(["yosys", "-c", str(script)], env=env, cwd=logf.parent, stdin=subprocess.DEVNULL,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=600)
    logf.write_text(p.stdout)
    return p


def last_error(text: str) -> str:
    return ([ln for ln in text.splitlines() if "ERROR" in ln] or ["?"])[-1]


def synthesize(rtl: Path, top: str, out: Path, lib: Path = LIBERTY) -> block.Netlist:
    """Yosys (flow/yosys/synth.tcl) onto ``lib``; the netlist must parse for the block flow and
    hold only cells of our library. Its log is written beside it."""
    out.parent.mkdir(parents=True, exist_ok=True)
    logf = out.with_suffix(".yosys.log")
    p = yosys(SYNTH, logf, EVTRIT_RTL=rtl, EVTRIT_TOP=top, EVTRIT_LIB=lib, EVTRIT_NETLIST_OUT=out)
    if p.returncode != 0 or not out.exists():
        raise ToolError(f"yosys failed (rc {p.returncode}): {last_error(p.stdout)}; see {logf}")
    net = block.parse_verilog(out, top)
    for master, name, _ in net.insts:
        try:
            cells.get(master)
        except KeyError:
            raise ToolError(f"{out}: instance {name} of {master}, not a cell of the library") from None
    check_function(rtl, top, out, net)
    return net


def check_function(rtl: Path, top: str, netlist: Path, net: block.Netlist, depth: int = EQUIV_DEPTH) -> None:
    """flow/yosys/equiv.tcl: a bounded proof (Yosys ``miter -equiv`` and ``sat``) that the netlist,
    on the cells' own Verilog models (each held to its extracted cell by the truth benches),
    gives the RTL's outputs in every cycle of every input sequence of ``depth`` cycles from an
    unknown state (an output the RTL leaves x is not compared). A function the Liberty gets
    wrong (a NAND written as a NOR) is mapped wrongly by synthesis and fails here; a difference
    first visible after ``depth`` cycles is not seen. Raises ToolError; log beside the netlist."""
    masters = sorted({m for m, _, _ in net.insts})
    logf = netlist.with_suffix(".equiv.log")
    p = yosys(EQUIV, logf, EVTRIT_RTL=rtl, EVTRIT_TOP=top, EVTRIT_NETLIST=netlist, EVTRIT_DEPTH=depth,
              EVTRIT_MODELS=" ".join(str(cells.get(m).verilog) for m in masters))
    if p.returncode != 0 or "EVTRIT_EQUIV_PASS" not in p.stdout:
        why = "its outputs differ from the RTL's" if "proof did fail" in p.stdout else last_error(p.stdout)
        raise ToolError(f"{netlist} does not compute {top} within {depth} cycles: {why}; see {logf}")


# ---- the kit's run: OpenROAD-flow-scripts' logs ------------------------------------------------------
def elapsed_seconds(text: str) -> float | None:
    """The last `Elapsed time: [h:]m:ss.ss` of a log (GNU time's %E), in seconds."""
    m = re.findall(r"Elapsed time:\s*([\d:.]+)", text)
    if not m:
        return None
    return sum(float(f) * 60 ** i for i, f in enumerate(reversed(m[-1].split(":"))))


violations = block.violations     # TritonRoute's violations per iteration, in either flow's log


def kit_steps(logdir: Path) -> dict[str, float]:
    """Seconds of each OpenROAD-flow-scripts step from 2_1_floorplan to 5_2_route (its logs)."""
    steps = {}
    for f in sorted(Path(logdir).glob("*.log")):
        m = re.match(r"(\d+)_(\d+)_", f.name)
        if m and not f.name.endswith(".tmp.log") and FIRST_STEP <= (int(m.group(1)), int(m.group(2))) <= LAST_STEP:
            s = elapsed_seconds(f.read_text(errors="replace"))
            if s is None:
                raise ToolError(f"no elapsed time in {f}")
            steps[f.stem] = s
    return steps


def ratio(ours_s: float, kit_s: float) -> float:
    """How many times longer our floorplan -> routed takes than the kit's."""
    if not (kit_s > 0 and ours_s >= 0):
        raise ValueError(f"no ratio of {ours_s} s to {kit_s} s")
    return ours_s / kit_s


def run_kit(root: Path, cores: int, timeout: int = 7200) -> dict:
    flow = os.environ.get("FLOW_HOME", "")
    work = root / "kit"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    cmd = ["make", "-f", f"{flow}/Makefile", f"DESIGN_CONFIG={flow}/designs/sky130hd/gcd/config.mk",
           f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    r = {"cmd": " ".join(cmd), "cores": cores, "error": ""}
    t0 = time.time()
    with open(root / "kit.log", "w") as logf:
        # make in a session of its own: the guard kills make and every tool it started
        p = subprocess.Popen(cmd, cwd=work, stdin=subprocess.DEVNULL, stdout=logf, stderr=subprocess.STDOUT,
                             start_new_session=True)
        try:
            p.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(p.pid, signal.SIGKILL)
            p.wait()
            raise ToolError(f"the kit's flow killed by the {timeout} s wall-clock guard; see {root / 'kit.log'}") from None
    r["make_s"] = round(time.time() - t0, 1)
    logdir = work / "logs" / "sky130hd" / TOP / "base"
    if p.returncode != 0:
        r["error"] = f"make failed (rc {p.returncode}); see {root / 'kit.log'}"
    r["steps"] = kit_steps(logdir)
    if "5_2_route" not in r["steps"]:
        r["error"] = r["error"] or f"no 5_2_route log in {logdir}"
    r["pr_s"] = round(sum(r["steps"].values()), 2)
    if r["pr_s"] > r["make_s"] + 1:   # the steps' own clocks against the wall time of the make
        r["error"] = r["error"] or f"steps sum to {r['pr_s']} s, more than the whole make ({r['make_s']} s)"
    r["droute_s"] = r["steps"].get("5_2_route", 0.0)
    text = "".join(f.read_text(errors="replace") for f in sorted(logdir.glob("5_2_route*.log")))
    r["route_iterations"] = violations(text)
    fp = logdir / "2_1_floorplan.log"
    m = re.search(r"number instances in verilog is (\d+)", fp.read_text(errors="replace")) if fp.exists() else None
    r["cells"] = int(m.group(1)) if m else 0
    return r


# ---- ours: evtrit.block --------------------------------------------------------------------------------
def run_ours(root: Path, rtl: Path, cores: int, timeout: int) -> dict:
    os.environ["EVTRIT_JOBS"] = str(cores)          # block.threads(): OpenROAD's thread count
    netlist = root / "ours" / f"{TOP}.v"
    net = synthesize(rtl, TOP, netlist)
    log(f"synthesized {len(net.insts)} cells, {len(net.ports)} ports -> {netlist}")
    res = block.run(root / "ours", top=TOP, verilog=netlist, sdc=SDC, every_cell=False, timeout=timeout)
    print(res.summary(), flush=True)
    if res.pr_s > res.times.get("openroad", res.pr_s) + 1:   # stage stamps against the process wall time
        raise ToolError(f"OpenROAD stages sum to {res.pr_s} s, more than its wall time {res.times['openroad']} s")
    r = {"cores": cores, "timeout_s": timeout, "cells": len(net.insts), "instances": res.instances,
         "die_um": list(res.die_um), "threads": res.threads or cores, "error": res.error,
         "ok": res.ok, "finished": res.routed, "pr_s": res.pr_s, "stages": res.stages,
         "droute_s": res.stages.get("detailed_route", 0.0), "route_iterations": res.route_iterations,
         "route_drc": res.route_drc, "drc_magic": res.drc_magic.get("count"),
         "drc_klayout": res.drc_klayout.get("count"), "lvs": res.lvs.get("summary", ""),
         "lvs_clean": res.lvs.get("clean"), "sta": res.sta, "last_stage": res.last_stage}
    return r


# ---- report --------------------------------------------------------------------------------------------
def report(ours: dict, kit: dict | None, cores: int, cpus: list[int], command: str, date: str) -> str:
    fin = ours.get("finished")
    stop = f"did not finish (stopped in {ours.get('last_stage') or '?'}: {ours.get('error') or 'stopped'})"
    L = ["# Routing benchmark: gcd on our library and on the kit's sky130hd", "",
         f"Run {date} with `{command}`: OpenROAD on {cores} thread(s) / NUM_CORES={cores}, "
         f"CPUs allowed {','.join(map(str, cpus))}. Written by evtrit.routebench.", "",
         "OpenROAD wall time from the floorplan to the routed block (ours: the stages of "
         "flow/openroad/flow.tcl; kit: OpenROAD-flow-scripts' steps 2_1_floorplan .. 5_2_route).", "",
         "| | floorplan -> routed | detailed route | violations per iteration | cells |",
         "|---|---|---|---|---|"]
    pr, dr = (f"{ours['pr_s']:.1f} s", f"{ours['droute_s']:.1f} s") if fin else (stop, "-")
    L.append(f"| ours (evtrit) | {pr} | {dr} | {ours['route_iterations'] or '-'} | {ours['cells']} |")
    if kit:
        L.append(f"| kit (sky130hd) | {kit['pr_s']:.1f} s | {kit['droute_s']:.1f} s | "
                 f"{kit['route_iterations'] or '-'} | {kit['cells'] or '-'} |")
    L.append("")
    # a run stopped by the wall-clock guard (a guard against a hung tool) gives no figure
    if fin and kit and kit["pr_s"] > 0 and kit["droute_s"] > 0 and not kit.get("error"):
        L.append(f"Ratio ours / kit: {ratio(ours['pr_s'], kit['pr_s']):.2f} (floorplan -> routed), "
                 f"{ratio(ours['droute_s'], kit['droute_s']):.2f} (detailed route).")
    else:
        L.append("Ratio ours / kit: not measured (" + ("kit not run" if not kit else kit["error"] or f"ours {stop}")
                 + ").")
    L.append("")
    die = ours.get("die_um") or [0, 0]
    if fin:
        L.append(f"Ours: {ours['instances']} instances with taps and fill, die {die[0]:.2f} x {die[1]:.2f} um; "
                 f"detailed-route violations {ours['route_drc']}; Magic DRC {ours['drc_magic']}, "
                 f"KLayout DRC {ours['drc_klayout']}, {ours['lvs'] or 'LVS -'}"
                 + (f"; {ours['error']}" if ours["error"] else "") + ".")
    else:
        L.append(f"Ours: die {die[0]:.2f} x {die[1]:.2f} um; not routed within the guard, so no DRC or LVS "
                 f"({ours['error'] or 'stopped'}).")
    if kit:
        L.append("")
        L.append("Kit steps (s): " + ", ".join(f"{k} {v:.1f}" for k, v in kit["steps"].items()) + ". They "
                 "include what our flow does not run: CTS, timing repair (repair_design / repair_timing in "
                 "5_1_grt, against its 1.1 ns clock) and a database load at each step.")
    return "\n".join(L) + "\n"


def shown(path: Path, flow: str = "") -> str:
    """A path as the report names it: inside the repository relative to it, under FLOW_HOME from
    $FLOW_HOME, anywhere else by its role alone (no report names a folder of one machine)."""
    p = Path(path).resolve()
    if p.is_relative_to(block.REPO):
        return str(p.relative_to(block.REPO))
    if flow and p.is_relative_to(Path(flow).resolve()):
        return f"$FLOW_HOME/{p.relative_to(Path(flow).resolve())}"
    return "<a folder outside the repository>"


def command_line(a, flow: str = "") -> str:
    """The command that made the report, from its parsed options."""
    return (f"python -m evtrit.routebench --build {shown(a.build, flow)} {'--kit' if a.kit else '--no-kit'} "
            f"-j {a.jobs} --timeout {a.timeout} --rtl {shown(a.rtl, flow)}")


def main(argv=None) -> int:
    ap = Parser(prog="python -m evtrit.routebench", description=__doc__.split("\n\n")[0])
    ap.add_argument("--build", default=os.environ.get("EVTRIT_BUILD", "build"))
    ap.add_argument("--kit", action=argparse.BooleanOptionalAction, default=True,
                    help="also run OpenROAD-flow-scripts' gcd on sky130hd (default)")
    ap.add_argument("-j", "--jobs", type=int, default=int(os.environ.get("EVTRIT_JOBS") or os.cpu_count() or 1))
    ap.add_argument("--timeout", type=int, default=3600, help="guard on our OpenROAD run (s)")
    ap.add_argument("--rtl", type=Path, help="gcd RTL (default $FLOW_HOME/designs/src/gcd/gcd.v)")
    ap.add_argument("--report", type=Path, default=REPORT)
    try:
        a = ap.parse_args(argv)
        if a.jobs < 1 or a.timeout < 1:
            raise UsageError("-j and --timeout must be positive")
        flow = os.environ.get("FLOW_HOME", "")
        if a.rtl is None:
            if not flow:
                raise UsageError("FLOW_HOME is not set (OpenROAD-flow-scripts' flow/ directory)")
            a.rtl = Path(flow) / "designs" / "src" / TOP / "gcd.v"
        if not a.rtl.is_file():
            raise UsageError(f"no RTL file {a.rtl}")
        if a.kit and not (Path(flow) / "Makefile").is_file():
            raise UsageError(f"no OpenROAD-flow-scripts Makefile in FLOW_HOME={flow!r}")
    except UsageError as e:
        print(f"routebench: error: {e}", file=sys.stderr)
        return 2
    if (rc := pdk.refused("routebench")):
        return rc
    root = (Path(a.build) / "routebench").resolve()
    root.mkdir(parents=True, exist_ok=True)
    date = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    cpus = sorted(os.sched_getaffinity(0))
    kit = None
    try:
        if a.kit:
            log(f"kit: OpenROAD-flow-scripts gcd on sky130hd, NUM_CORES={a.jobs}")
            kit = run_kit(root, a.jobs)
            log(f"kit: floorplan -> routed {kit['pr_s']:.1f} s (detailed route {kit['droute_s']:.1f} s) "
                f"{kit['error']}")
        log(f"ours: gcd on lib/, {a.jobs} thread(s), guard {a.timeout} s")
        ours = run_ours(root, a.rtl, a.jobs, a.timeout)
    except (ToolError, OSError, subprocess.TimeoutExpired) as e:
        print(f"routebench: error: {e}", file=sys.stderr)
        return 1
    text = report(ours, kit, a.jobs, cpus, command_line(a, flow), date)
    write_text(root / "result.json", json.dumps({"ours": ours, "kit": kit, "date": date}, indent=1))
    write_text(a.report, text)
    print(text, end="")
    return 0 if ours["ok"] and (kit is None or not kit["error"]) else 1


if __name__ == "__main__":
    sys.exit(main())
