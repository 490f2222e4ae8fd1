"""The P&R test block: OpenROAD places and routes tests/cases/block.v with our LEF and
Liberty, OpenSTA times it at tt and ss, our cell GDS is merged into the routed layout, and the
merged GDS goes through Magic DRC (full), the kit's KLayout deck and netgen LVS against the
block's Verilog-derived netlist with our cell schematics.

    python -m evtrit.block [--build build] [--top block] [--verilog V] [--sdc S] [--lef L]

Everything is written under build/block/ (never committed); the structured result is
build/block/result.json (BlockResult). The OpenROAD scripts are in flow/openroad/. Until
lib/evtrit__<corner>.lib exist, a placeholder Liberty (unit delays from the LEF, marked as such
in the result) is generated in build/block/placeholder/ so that the flow runs. The cells of the
block are read from its Verilog: adding a cell to the block is one instance line (its LEF MACRO,
GDS, CDL and Liberty cell come from the library by name).
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import cells, pdk
from .geom import Layout, write_text
from .verify.run import ToolError

REPO = Path(__file__).resolve().parents[2]
FLOW = REPO / "flow" / "openroad"
LIB = REPO / "lib"
CASES = REPO / "tests" / "cases"
CORNERS = ("tt", "ss")
SUPPLIES = cells.SUPPLIES
PHYSICAL = ("tap_vdd", "tap_vss", "tap_vmid", "fill_1", "fill_2", "fill_4")   # placed by the flow


@dataclass
class BlockResult:
    top: str
    ok: bool = False
    liberty: dict = field(default_factory=dict)       # corner -> path ("placeholder" marked)
    placeholder_liberty: bool = False
    instances: int = 0
    masters: dict = field(default_factory=dict)
    missing_cells: list = field(default_factory=list)  # row cells of the library LEF not in the layout
    not_in_lef: list = field(default_factory=list)     # registered row cells the LEF lacks (yet)
    pin_access: list = field(default_factory=list)     # pins the router found no access point for
    lef_stale: list = field(default_factory=list)      # cells whose LEF MACRO differs from the source
    power_grid: dict = field(default_factory=dict)     # net -> connected (OpenROAD check_power_grid)
    parasitics: str = ""                               # openrcx / estimate
    min_area_patches: list = field(default_factory=list)  # (layer, box, area before) added at merge
    die_um: tuple = (0.0, 0.0)
    route_drc: int = -1                                # OpenROAD detailed-route violations
    drc_magic: dict = field(default_factory=dict)
    drc_klayout: dict = field(default_factory=dict)
    lvs: dict = field(default_factory=dict)
    sta: dict = field(default_factory=dict)            # corner -> worst slack (ns) etc.
    times: dict = field(default_factory=dict)
    stages: dict = field(default_factory=dict)         # flow.tcl stage -> seconds
    last_stage: str = ""                               # the last stage OpenROAD reached
    routed: bool = False                               # OpenROAD got past detailed routing
    pr_s: float = 0.0                                  # OpenROAD, floorplan to routed (PR_STAGES)
    route_iterations: list = field(default_factory=list)  # violations after each detailed-route iteration
    threads: int = 0
    runtime_s: float = 0.0
    error: str = ""

    def summary(self) -> str:
        L = [f"block {self.top}: {'PASS' if self.ok else 'FAIL'} in {self.runtime_s:.0f} s"]
        L.append(f"  {self.instances} instances, die {self.die_um[0]:.2f} x {self.die_um[1]:.2f} um")
        if self.missing_cells:
            L.append(f"  row cells not in the block: {' '.join(self.missing_cells)}")
        if self.not_in_lef:
            L.append(f"  row cells not in the library LEF yet: {' '.join(self.not_in_lef)}")
        if self.lef_stale:
            L.append(f"  LEF out of date with the cell source (run `evtrit library`): {' '.join(self.lef_stale)}")
        if self.pin_access:
            L.append(f"  pins without an access point: {' '.join(self.pin_access)}")
        if self.power_grid:
            L.append("  power grid: " + ", ".join(f"{k} {'connected' if v else 'OPEN'}"
                                                  for k, v in self.power_grid.items()))
        L.append(f"  Liberty: {'PLACEHOLDER (lib/ lacks cells of the block)' if self.placeholder_liberty else 'lib/'}")
        L.append(f"  OpenROAD detailed-route violations: {self.route_drc}; parasitics: {self.parasitics}; "
                 f"min-area patches at merge: {len(self.min_area_patches)}")
        for k in ("drc_magic", "drc_klayout"):
            d = getattr(self, k)
            if d:
                L.append(f"  {k}: {d.get('count')} {d.get('rules') or ''}")
        if self.lvs:
            L.append(f"  LVS: {self.lvs.get('summary')}")
        for c, s in self.sta.items():
            L.append(f"  STA {c}: worst setup slack {s.get('wns_max')} ns, hold {s.get('wns_min')} ns")
        if self.sta and sta_failing(self.sta):
            L.append(f"  STA below 0 slack: {', '.join(sta_failing(self.sta))}")
        if self.pr_s:
            L.append(f"  OpenROAD floorplan to routed: {self.pr_s:.1f} s on {self.threads} thread(s) "
                     f"(detailed route {self.stages.get('detailed_route', 0):.1f} s; violations per "
                     f"iteration {self.route_iterations or '-'})")
        L.append("  times: " + ", ".join(f"{k} {v:.0f}s" for k, v in self.times.items()))
        if self.error:
            L.append(f"  ERROR: {self.error}")
        return "\n".join(L)


def log(msg: str) -> None:
    print(f"[block] {msg}", flush=True)


# ---- the netlist ---------------------------------------------------------------------------------
_INST = re.compile(r"^\s*([A-Za-z_]\w*)\s+([A-Za-z_\\][\w\\\[\]$.]*)\s*\((.*?)\)\s*;", re.M | re.S)
_KEYWORDS = {"module", "input", "output", "inout", "wire", "assign", "endmodule", "supply0",
             "supply1", "reg"}


def strip_comments(text: str) -> str:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


@dataclass
class Netlist:
    top: str
    ports: list[tuple[str, str]]                      # (name, direction) in order
    insts: list[tuple[str, str, dict[str, str]]]      # (master, name, {pin: net})


def parse_verilog(path: Path, top: str | None = None) -> Netlist:
    """A structural Verilog netlist (ours, or OpenROAD's write_verilog): one module, scalar nets."""
    text = strip_comments(Path(path).read_text())
    mods = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    if not mods:
        raise ToolError(f"no module in {path}")
    name, _, body = next((m for m in mods if top in (None, m[0])), mods[0])
    ports = []
    for d, names in re.findall(r"\b(input|output|inout)\s+([^;]*);", body):
        for n in names.replace("wire", " ").split(","):
            n = n.strip()
            if n:
                if "[" in n:
                    raise ToolError(f"bus port {n} in {path}: the block uses scalar ports")
                ports.append((n, d))
    insts = []
    for master, iname, conns in _INST.findall(body):
        if master in _KEYWORDS:
            continue
        pins = {p: n.strip() for p, n in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", conns)}
        insts.append((master, iname.strip().lstrip("\\"), pins))
    return Netlist(name, ports, insts)


# ---- placeholder Liberty -----------------------------------------------------------------------------
_FUNCTIONS = {"inv": "!A", "buf": "A", "nand2_x1": "!(A&B)", "nor2_x1": "!(A|B)",
              "iso_clamplo": "(A&!EN)", "tiehi": "1", "tielo": "0"}


def _function(name: str) -> str | None:
    for k, f in _FUNCTIONS.items():
        if name == k or name.startswith(k + "_"):
            return f
    return None


def lef_sizes(lef_text: str) -> dict[str, tuple[float, float]]:
    return {m: (float(w), float(h)) for m, w, h in
            re.findall(r"MACRO\s+(\w+).*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef_text, re.S)}


def placeholder_liberty(corner: str, lef_text: str) -> str:
    """A throwaway Liberty (unit-ish delays, 2 fF pins) for running the flow before the real
    characterized libraries exist. Never committed; the result marks its use."""
    from .verify import spice
    cor = spice.corner(corner)
    k = 1.0 if corner == "tt" else 1.6
    sizes = lef_sizes(lef_text)
    L = [f"library (evtrit_placeholder_{cor.name}) {{",
         '  /* PLACEHOLDER generated by evtrit.block: not characterized. */',
         "  delay_model : table_lookup;", '  time_unit : "1ns";', '  voltage_unit : "1V";',
         '  current_unit : "1mA";', "  capacitive_load_unit (1, pf);", '  leakage_power_unit : "1nW";',
         f"  nom_process : 1.0; nom_temperature : {cor.temp:.1f}; nom_voltage : {cor.vdd:.2f};",
         f"  voltage_map (VDD, {cor.vdd:.2f}); voltage_map (VSS, 0.00); voltage_map (VMID, {cor.vmid:.2f});",
         "  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;",
         "  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;",
         "  slew_lower_threshold_pct_rise : 20; slew_lower_threshold_pct_fall : 20;",
         "  slew_upper_threshold_pct_rise : 80; slew_upper_threshold_pct_fall : 80;",
         "  default_max_transition : 1.5;",
         "  lu_table_template (t2) { variable_1 : input_net_transition; "
         "variable_2 : total_output_net_capacitance; index_1 (\"0.01, 1.0\"); index_2 (\"0.001, 0.1\"); }"]
    for c in cells.all_cells():
        if c.name not in sizes:
            continue
        w, h = sizes[c.name]
        drive = 16 if "x16" in c.name else 8 if "x8" in c.name else 4 if "x4" in c.name else 1
        L += [f"  cell ({c.name}) {{", f"    area : {w * h:.4f};"]
        for pg, t in (("VDD", "primary_power"), ("VMID", "primary_power"), ("VSS", "primary_ground")):
            L.append(f"    pg_pin ({pg}) {{ pg_type : {t}; voltage_name : {pg}; }}")
        ins = [p for p, d in c.pins.items() if d == "input"]
        for p, d in sorted(c.pins.items()):
            L += [f"    pin ({p}) {{", f"      direction : {d};",
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
            if d == "input":
                L.append(f"      capacitance : {0.002 * (2 if drive >= 8 else 1):.4f};")
            else:
                f = _function(c.name)
                if f:
                    L.append(f'      function : "{f}";')
                L.append(f"      max_capacitance : {0.05 * drive:.3f};")
                r = 4.0 / drive * k
                d0 = 0.05 * k
                for rp in ins:
                    sense = {"!A": "negative_unate", "A": "positive_unate",
                             "!(A&B)": "negative_unate", "!(A|B)": "negative_unate"}.get(f or "", "non_unate")
                    tab = (f'values ("{d0 + r * 0.001:.4f}, {d0 + r * 0.1:.4f}", '
                           f'"{d0 + 0.3 + r * 0.001:.4f}, {d0 + 0.3 + r * 0.1:.4f}");')
                    L += ["      timing () {", f'        related_pin : "{rp}";', f"        timing_sense : {sense};"]
                    for kk in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                        L.append(f"        {kk} (t2) {{ index_1 (\"0.01, 1.0\"); index_2 (\"0.001, 0.1\"); {tab} }}")
                    L.append("      }")
            L.append("    }")
        L.append("  }")
    L.append("}")
    return "\n".join(L) + "\n"


def liberty_files(out: Path, lef_text: str, used: list[str]) -> tuple[dict[str, Path], list[str]]:
    """The real libraries from lib/ when both exist and hold every cell of the block, else
    placeholders in out/placeholder/. Returns the files and the cells the real ones lack (every
    cell when they do not exist)."""
    from .verify import spice
    real = {c: LIB / f"evtrit__{spice.corner(c).name}.lib" for c in CORNERS}
    if all(p.exists() for p in real.values()):
        have = [set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", p.read_text(), re.M)) for p in real.values()]
        lacking = sorted({n for n in used if any(n not in h for h in have)})
        if not lacking:
            return real, []
    else:
        lacking = sorted(used)
    ph = {}
    for c in CORNERS:
        p = out / "placeholder" / f"evtrit_placeholder__{spice.corner(c).name}.lib"
        write_text(p, placeholder_liberty(c, lef_text))
        ph[c] = p
    return ph, lacking


def stale_macros(lef_text: str, names: list[str]) -> list[str]:
    """Cells whose MACRO in the library LEF differs from the one generated from their source now."""
    from .views import lef as lefview
    have = {m.group(1): m.group(0) for m in re.finditer(r"(?ms)^MACRO (\w+)\n.*?^END \1\n", lef_text)}
    out = []
    for n in names:
        c = cells.get(n)
        if have.get(n) != lefview.macro(c.build(), c.pins, lefview.lef_class(c)):
            out.append(n)
    return out


# ---- cell GDS ------------------------------------------------------------------------------------
def cells_gds(names: list[str], path: Path) -> Path:
    """Every named cell in one GDS (each cell under its own name; a holder cell places them)."""
    holder = Layout("evtrit_block_cells")
    x = 0.0
    for n in names:
        b = cells.get(n).build()
        holder.place(b.cell, x, 0.0)
        x += b.spec.sites * 0.46 + 2.0
    return holder.write_gds(path)


# ---- OpenROAD --------------------------------------------------------------------------------
def run_streaming(cmd: list[str], cwd: Path, logname: str, env: dict, timeout: int = 3600) -> str:
    """Run a tool, keep its log, and print its EVTRIT_STAGE lines as progress.

    The tool writes to a pseudo-terminal, so that it flushes every line (on a pipe OpenROAD's
    output is block-buffered and the progress arrives in one piece at the end). ``timeout`` is a
    wall-clock guard against a hung tool, enforced by a timer whether or not the tool prints;
    the work itself is bounded by counts (detailed-routing iterations)."""
    import pty
    import threading
    cwd.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    out: list[str] = []
    master, slave = pty.openpty()
    try:
        p = subprocess.Popen(cmd, cwd=cwd, env=env, stdin=subprocess.DEVNULL, stdout=slave,
                             stderr=slave, close_fds=True)
    except FileNotFoundError:
        os.close(master)
        os.close(slave)
        raise ToolError(f"{cmd[0]} is not on PATH") from None
    os.close(slave)
    fired = threading.Event()

    def guard():
        fired.set()
        p.kill()

    timer = threading.Timer(timeout, guard)
    timer.start()
    buf = b""
    with open(cwd / logname, "w") as logf:
        while True:
            try:
                chunk = os.read(master, 65536)
            except OSError:          # the tool closed the terminal (EIO)
                chunk = b""
            if not chunk:
                break
            buf += chunk
            *lines, buf = buf.split(b"\n")
            for raw in lines:
                line = raw.decode(errors="replace").rstrip("\r") + "\n"
                logf.write(line)
                out.append(line)
                if line.startswith("EVTRIT_STAGE"):
                    log(f"  openroad: {line.split()[1]} ({time.time() - t0:.0f} s)")
        if buf:
            out.append(buf.decode(errors="replace"))
            logf.write(out[-1])
    os.close(master)
    p.wait()
    timer.cancel()
    if fired.is_set():
        raise ToolError(f"{cmd[0]} killed by the {timeout} s wall-clock guard; see {cwd / logname}")
    text = "".join(out)
    if p.returncode != 0 or "EVTRIT_ERROR" in text:
        bad = [ln for ln in out if "EVTRIT_ERROR" in ln or ln.startswith("[ERROR") or "Error" in ln]
        raise ToolError(f"{cmd[0]} failed (rc {p.returncode}): {''.join(bad[-3:]).strip()}; "
                        f"see {cwd / logname}")
    return text


def stage_seconds(text: str, end_ms: int | None = None) -> dict[str, float]:
    """Seconds spent in each stage of flow.tcl, from its EVTRIT_STAGE lines (name, time in ms).
    ``end_ms``: when the run stopped inside its last stage (the guard), that stage lasted at
    least until then."""
    marks = [(n, int(t)) for n, t in re.findall(r"^EVTRIT_STAGE (\S+) (\d+)", text, re.M)]
    out = {a: round((tb - ta) / 1000.0, 2) for (a, ta), (_, tb) in zip(marks, marks[1:])}
    if end_ms is not None and marks:
        out[marks[-1][0]] = round((end_ms - marks[-1][1]) / 1000.0, 2)
    return out


def violations(text: str) -> list[int]:
    """Violations after each detailed-route iteration (TritonRoute's `Number of violations = N`)."""
    return [int(v) for v in re.findall(r"Number of violations = (\d+)", text)]


# the stages of flow.tcl from the floorplan to the routed block (the figure compared with the
# kit's OpenROAD-flow-scripts run, floorplan to detailed route)
PR_STAGES = ("floorplan", "taps", "pdn", "pins", "global_placement", "detailed_placement", "fill",
             "vmid", "global_route", "detailed_route")


def threads() -> int:
    """OpenROAD's thread count: the job's cores (EVTRIT_JOBS), else every core."""
    return max(1, int(os.environ.get("EVTRIT_JOBS") or os.cpu_count() or 1))


def tool_env(**inputs) -> dict:
    """The environment of a flow script (flow/openroad, flow/yosys): the caller's, without any
    EVTRIT_ variable of its own, plus the script's inputs. The scripts read nothing else from
    the environment, so no variable left in a shell can change what the flow draws."""
    env = {k: v for k, v in os.environ.items() if not k.startswith("EVTRIT_")}
    env.update({k: str(v) for k, v in inputs.items()})
    return env


def openroad(inputs: dict, workdir: Path, timeout: int = 3600, flow: Path = FLOW) -> str:
    """flow.tcl of ``flow`` (the scripts' folder: flow/openroad) with ``inputs`` (common.tcl)."""
    return run_streaming(["openroad", "-no_init", "-no_splash", "-exit", str(Path(flow) / "flow.tcl")],
                         workdir, "openroad.log", tool_env(**inputs), timeout)


def sta(corner: str, lib: Path, netlist: Path, top: str, sdc: Path, spef: Path | None, workdir: Path,
        flow: Path = FLOW) -> dict:
    """sta.tcl of ``flow`` (flow/openroad) at one corner."""
    inputs = dict(EVTRIT_LIB=lib, EVTRIT_NETLIST=netlist, EVTRIT_TOP=top, EVTRIT_SDC=sdc)
    if spef is not None and spef.exists():
        inputs["EVTRIT_SPEF"] = spef
    env = tool_env(**inputs)
    workdir.mkdir(parents=True, exist_ok=True)
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(Path(flow) / "sta.tcl")], cwd=workdir,
                       env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=600)
    (workdir / f"sta_{corner}.log").write_text(p.stdout)
    vals = dict(re.findall(r"^EVTRIT_(\w+)\s+(\S+)", p.stdout, re.M))
    if p.returncode != 0 or "WNS_MAX" not in vals:
        raise ToolError(f"sta failed at {corner}; see {workdir / f'sta_{corner}.log'}")
    warn = [ln for ln in p.stdout.splitlines() if ln.startswith("Warning") or ln.startswith("Error")]
    return {"wns_max": float(vals["WNS_MAX"]), "wns_min": float(vals["WNS_MIN"]),
            "tns": float(vals["TNS"]), "endpoints": int(vals.get("ENDPOINTS", 0)),
            "warnings": warn[:10], "liberty": str(lib)}



def sta_failing(results: dict[str, dict]) -> list[str]:
    """The terms of the timing verdict that fail (spec, Timing setup of the P&R flow: setup and
    hold slack >= 0 at every corner), as "<corner> setup" / "<corner> hold"; no corner timed at
    all fails as "none"."""
    if not results:
        return ["none"]
    return [f"{c} {kind}" for c, r in results.items()
            for kind, key in (("setup", "wns_max"), ("hold", "wns_min")) if not r[key] >= 0]


# ---- merging our cell GDS into the routed DEF (KLayout) ------------------------------------------
MERGE_SCRIPT = r'''
# KLayout batch script written by evtrit.block: the routed DEF, with our cells' GDS as the macro
# layouts (never the LEF abstracts), layers mapped by the kit's map file; top-level pin shapes and
# labels added so that Magic extracts the block's ports.
import json
import sys
import pya

args = json.loads(open(cfg_path).read())
opt = pya.LoadLayoutOptions()
c = opt.lefdef_config
c.map_file = args["map"]
c.lef_files = args["lefs"]
c.read_lef_with_def = False
c.macro_layout_files = [args["cells_gds"]]
c.macro_resolution_mode = 2          # never LEF geometry: the GDS cell of the same name
c.produce_lef_pins = False
c.produce_obstructions = False
opt.lefdef_config = c
ly = pya.Layout()
ly.read(args["def"], opt)
top = ly.cell(args["top"])
if top is None:
    print("EVTRIT_ERROR no top cell %s after reading the DEF" % args["top"], flush=True)
    sys.exit(1)
# every placed master must be its GDS cell (a LEF abstract has no areaid.standardc); the other
# children are the DEF's via cells
stdc = ly.layer(*args["stdc"])
bad = []
for ci in top.each_child_cell():
    sub = ly.cell(ci)
    if sub.name in args["masters"] and sub.bbox_per_layer(stdc).empty():
        bad.append(sub.name)
missing = set(args["masters"]) - {ly.cell(ci).name for ci in top.each_child_cell()}
if missing:
    print("EVTRIT_ERROR masters not placed: %s" % " ".join(sorted(missing)), flush=True)
    sys.exit(1)
if bad:
    print("EVTRIT_ERROR cells without GDS content: %s" % " ".join(sorted(bad)), flush=True)
    sys.exit(1)
# min-area patches: TritonRoute (26Q2) leaves via jogs (e.g. met2 -> met3 -> met4 at tracks 0.23 um
# apart) whose metal is under the layer's min area without reporting them. Every merged polygon
# of a routing layer under the tech LEF's AREA is grown along its long side to the min area
# (cells are min-area clean alone, so such a polygon always holds router metal); both DRC decks
# check the result.
patches = []
for lname, (lnum, dt, amin, space) in args["min_area"].items():
    li = ly.layer(lnum, dt)
    flat = pya.Region(top.begin_shapes_rec(li))
    flat.merge()
    amin_dbu = amin / (ly.dbu * ly.dbu)
    sp = int(round(space / ly.dbu))
    for poly in flat.each():
        a = poly.area()
        if a >= amin_dbu:
            continue
        b = poly.bbox()
        others = flat - pya.Region(poly)
        cands = []
        for horiz in ((True, False) if b.width() >= b.height() else (False, True)):
            t = b.height() if horiz else b.width()
            d = int(-(-((amin_dbu - a) / t + 10) // 5) * 5)       # total growth, 5 nm grid
            h = int(-(-d // 10) * 5)
            if horiz:
                cands += [pya.Box(b.left - h, b.bottom, b.right + h, b.top),
                          pya.Box(b.left - d, b.bottom, b.right, b.top),
                          pya.Box(b.left, b.bottom, b.right + d, b.top)]
            else:
                cands += [pya.Box(b.left, b.bottom - h, b.right, b.top + h),
                          pya.Box(b.left, b.bottom - d, b.right, b.top),
                          pya.Box(b.left, b.bottom, b.right, b.top + d)]
        free = [r for r in cands if others.interacting(pya.Region(r.enlarged(sp - 1, sp - 1))).is_empty()]
        r = (free or cands)[0]
        top.shapes(li).insert(r)
        patches.append([lname, r.left * ly.dbu, r.bottom * ly.dbu, r.right * ly.dbu, r.top * ly.dbu,
                        round(a * ly.dbu * ly.dbu, 4), bool(free)])
open(args["patches"], "w").write(json.dumps(patches))
for name, layer, x0, y0, x1, y1 in args["pins"]:
    p = ly.layer(*args["pin_layers"][layer])
    l = ly.layer(*args["label_layers"][layer])
    box = pya.DBox(x0, y0, x1, y1)
    top.shapes(p).insert(box)
    top.shapes(l).insert(pya.DText(name, box.center().x, box.center().y))
ly.write(args["out"])
print("EVTRIT_MERGED %s %d cells" % (args["out"], ly.cells()), flush=True)
'''


def merge_gds(def_path: Path, cells_path: Path, lef: Path, top: str, pins: list, out: Path,
              workdir: Path, masters: list[str]) -> Path:
    workdir.mkdir(parents=True, exist_ok=True)
    L = pdk.layer
    layers = ("li1", "met1", "met2", "met3", "met4", "met5")
    cfg = {"map": str(pdk.tech_file(pdk.KLAYOUT_MAP)), "lefs": [str(pdk.ref_file(pdk.TECH_LEF)), str(lef)],
           "cells_gds": str(cells_path), "def": str(def_path), "top": top, "out": str(out),
           "pins": pins, "stdc": list(L("areaid", "standardc")), "masters": sorted(masters),
           "min_area": {k: [*L(k), a, sp] for k, (a, sp) in min_areas(pdk.ref_file(pdk.TECH_LEF)).items()},
           "patches": str(workdir / "patches.json"),
           "pin_layers": {k: list(L(k, "pin")) for k in layers},
           "label_layers": {k: list(L(k, "label")) for k in layers}}
    cfgf = workdir / "merge.json"
    cfgf.write_text(json.dumps(cfg, indent=1))
    script = workdir / "merge.py"
    script.write_text(MERGE_SCRIPT)
    out.unlink(missing_ok=True)
    p = subprocess.run(["klayout", "-b", "-r", str(script), "-rd", f"cfg_path={cfgf}"], cwd=workdir,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=600)
    (workdir / "merge.log").write_text(p.stdout)
    if p.returncode != 0 or "EVTRIT_MERGED" not in p.stdout or not out.exists():
        why = [ln for ln in p.stdout.splitlines() if "EVTRIT_ERROR" in ln or "Error" in ln]
        raise ToolError(f"GDS merge failed: {' '.join(why[-2:])}; see {workdir / 'merge.log'}")
    return out


def min_areas(tech_lef: Path) -> dict[str, tuple[float, float]]:
    """(AREA, minimum spacing) in um2 / um of the routing layers met1..met4, from the kit's tech LEF."""
    text = Path(tech_lef).read_text()
    out = {}
    for name in ("met1", "met2", "met3", "met4"):
        m = re.search(rf"(?ms)^LAYER {name}\b(.*?)^END {name}", text)
        area = re.search(r"^\s*AREA\s+([\d.]+)\s*;", m.group(1), re.M) if m else None
        space = re.search(r"WIDTH\s+0\s+([\d.]+)", m.group(1)) if m else None
        if not (area and space):
            raise ToolError(f"no AREA or spacing for {name} in {tech_lef}")
        out[name] = (float(area.group(1)), float(space.group(1)))
    return out


# ---- the schematic of the block: routed Verilog + the cells' schematics ---------------------------
def schematic(netlist: Netlist, masters: list[str], out: Path) -> Path:
    """SPICE of the block from its (routed) Verilog: one X line per instance, its pins in the
    cell's declared port order (cells.CellDef.ports, never read back from the cell's schematic,
    whose order LVS checks), supplies by name, with every master's schematic included."""
    L = [f"* {netlist.top}: written by evtrit.block from the routed Verilog; cells from cells/cdl/"]
    for m in sorted(set(masters)):
        c = cells.get(m)
        L.append(c.cdl.read_text().strip())
    ports = [p for p, _ in netlist.ports if p not in SUPPLIES] + list(SUPPLIES)
    L.append(f".subckt {netlist.top} {' '.join(ports)}")
    for master, name, pins in netlist.insts:
        conn = []
        for p in cells.get(master).ports:
            if p in SUPPLIES:
                conn.append(pins.get(p, p))
            elif p in pins and pins[p]:
                conn.append(_net(pins[p]))
            else:
                raise ToolError(f"instance {name} ({master}) leaves pin {p} unconnected")
        L.append(f"X{_net(name)} {' '.join(conn)} {master}")
    L.append(".ends")
    write_text(out, "\n".join(L) + "\n")
    return out


def _net(n: str) -> str:
    n = n.strip().lstrip("\\")
    return re.sub(r"[^\w]", "_", n)


# ---- the whole flow ------------------------------------------------------------------------------
def run(build: Path | str = "build", top: str = "block", verilog: Path | None = None,
        sdc: Path | None = None, lef: Path | None = None, every_cell: bool = False,
        signoff: bool = True, timeout: int = 3600, flow: Path = FLOW) -> BlockResult:
    """The whole flow. ``every_cell``: the block must use every row cell of the library (the
    landing check's test block); a user's block need not. ``signoff`` False stops after
    OpenROAD (the power-grid damaged cases need no more). ``timeout``: OpenROAD's wall-clock
    guard (s). ``flow``: the OpenROAD and OpenSTA scripts' folder, flow/openroad (the damaged
    cases run a patched copy)."""
    from .verify import extract, klayout_drc, lvs, magic_drc
    t_start = time.time()
    verilog = Path(verilog or CASES / f"{top}.v").resolve()
    sdc = Path(sdc or CASES / f"{top}.sdc").resolve()
    lef = Path(lef or LIB / "evtrit.lef").resolve()
    root = (Path(build) / "block").resolve()
    if root.exists():
        shutil.rmtree(root)
    root.mkdir(parents=True)
    res = BlockResult(top)
    t = time.time()

    def lap(name):
        nonlocal t
        res.times[name] = round(time.time() - t, 1)
        t = time.time()

    try:
        # -- inputs --------------------------------------------------------------------------------
        log(f"netlist {verilog.relative_to(REPO) if verilog.is_relative_to(REPO) else verilog}")
        net = parse_verilog(verilog, top)
        lef_text = lef.read_text()
        in_lef = set(lef_sizes(lef_text))
        used = sorted({m for m, _, _ in net.insts})
        unknown = [m for m in used if m not in in_lef]
        if unknown:
            raise ToolError(f"cells of the block missing from {lef}: {' '.join(unknown)}")
        res.lef_stale = stale_macros(lef_text, sorted(set(used) | set(PHYSICAL)))
        if res.lef_stale:
            raise ToolError(f"{lef} does not match the cells' source for {' '.join(res.lef_stale)}: "
                            "the routed layout would use GDS that the LEF does not describe")
        libs, lacking = liberty_files(root, lef_text, used)
        res.placeholder_liberty = bool(lacking)
        res.liberty = {c: str(p) for c, p in libs.items()}
        if lacking:
            log("lib/evtrit__<corner>.lib missing or without " + " ".join(lacking)
                + ": using a PLACEHOLDER Liberty (timing is not meaningful)")
        gds_cells = sorted(set(used) | set(PHYSICAL))
        cells_path = cells_gds(gds_cells, root / "cells.gds")
        lap("prepare")

        # -- OpenROAD ------------------------------------------------------------------------------
        log("OpenROAD: floorplan, taps, power grid, placement, fill, routing")
        ordir = root / "openroad"
        env = {"EVTRIT_TECH_LEF": pdk.ref_file(pdk.TECH_LEF), "EVTRIT_LEF": lef,
               "EVTRIT_LIB": libs["tt"], "EVTRIT_VERILOG": verilog, "EVTRIT_TOP": top,
               "EVTRIT_SDC": sdc, "EVTRIT_OUT": ordir, "EVTRIT_THREADS": threads(),
               "EVTRIT_RCX_RULES": pdk.tech_file(pdk.RCX_RULES)}
        res.threads = env["EVTRIT_THREADS"]
        try:
            text = openroad(env, root, timeout, flow)
        finally:
            # what OpenROAD reached, also when it failed or the guard stopped it
            orlog = root / "openroad.log"
            logtext = orlog.read_text(errors="replace") if orlog.exists() else ""
            res.pin_access = sorted(set(f"{m}/{p.split('/')[-1]}" for p, m in
                                        re.findall(r"No access point for (\S+) \((\w+)\)", logtext)))
            marks = re.findall(r"^EVTRIT_STAGE (\S+) ", logtext, re.M)
            res.last_stage = marks[-1] if marks else ""
            res.routed = "parasitics" in marks
            done = not marks or marks[-1] == "done"
            res.stages = stage_seconds(logtext, None if done else round(orlog.stat().st_mtime * 1000))
            res.pr_s = round(sum(res.stages.get(k, 0.0) for k in PR_STAGES), 1)
            res.route_iterations = violations(logtext)
            d = re.search(r"^EVTRIT_FLOORPLAN .* die=([\d.]+)x([\d.]+)", logtext, re.M)
            res.die_um = (float(d.group(1)), float(d.group(2))) if d else res.die_um
        lap("openroad")
        d = re.search(r"^EVTRIT_DIE (\S+) (\S+)", text, re.M)
        res.die_um = (float(d.group(1)), float(d.group(2)))
        res.masters = {m: int(n) for m, n in re.findall(r"^EVTRIT_MASTER (\S+) (\d+)", text, re.M)}
        res.instances = int(re.search(r"^EVTRIT_INSTANCES (\d+)", text, re.M).group(1))
        row_cells = [c.name for c in cells.all_cells() if c.row]
        res.not_in_lef = sorted(n for n in row_cells if n not in in_lef)
        res.missing_cells = sorted(n for n in row_cells if n in in_lef and n not in res.masters)
        res.route_drc = _route_violations(ordir / "droute_drc.rpt")
        res.power_grid = {n: st == "ok" for n, st in re.findall(r"^EVTRIT_PGRID (\S+) (\S+)", text, re.M)}
        m = re.search(r"^EVTRIT_PARASITICS (\S+)", text, re.M)
        res.parasitics = m.group(1) if m else "none"
        pins = [(n, ly, float(a), float(b), float(c), float(e)) for n, ly, a, b, c, e in
                re.findall(r"^EVTRIT_PIN (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)", text, re.M)]

        if not signoff:
            raise _Stop
        # -- timing --------------------------------------------------------------------------------
        log("OpenSTA at " + ", ".join(CORNERS))
        for c in CORNERS:
            res.sta[c] = sta(c, libs[c], ordir / f"{top}.v", top, sdc, ordir / f"{top}.spef", root / "sta", flow)
            log(f"  {c}: worst setup slack {res.sta[c]['wns_max']} ns, hold {res.sta[c]['wns_min']} ns")
        lap("sta")

        # -- merged GDS ----------------------------------------------------------------------------
        log("merging our cell GDS into the routed DEF (KLayout)")
        merged = merge_gds(ordir / f"{top}.def", cells_path, lef, top, pins, root / f"{top}.gds",
                           root / "merge", list(res.masters))
        res.min_area_patches = json.loads((root / "merge" / "patches.json").read_text())
        if res.min_area_patches:
            log(f"  {len(res.min_area_patches)} min-area patch(es) added: "
                + ", ".join(sorted({p[0] for p in res.min_area_patches})))
        lap("merge")

        # -- sign-off ------------------------------------------------------------------------------
        log("Magic DRC (full)")
        md = magic_drc.drc(merged, top, root / "drc_magic")
        res.drc_magic = {"count": md.count, "rules": md.by_rule}
        log(f"  {md.summary()}")
        lap("drc_magic")
        log("KLayout DRC (kit deck, feol + beol)")
        kd = klayout_drc.drc(merged, top, root / "drc_klayout", threads=2)
        res.drc_klayout = {"count": kd.count, "rules": kd.by_rule}
        log(f"  {kd.summary()}")
        lap("drc_klayout")
        log("extraction and LVS")
        ex = extract.extract(merged, top, root / "ext", parasitics=False)
        routed = parse_verilog(ordir / f"{top}.v", top)
        placed = {m for m, _, _ in routed.insts}
        sch = schematic(routed, sorted(placed), root / "lvs" / f"{top}.spice")
        lv = lvs.lvs(ex.lvs_spice, top, sch, top, root / "lvs")
        res.lvs = {"clean": lv.clean, "match": lv.match, "unique": lv.unique,
                   "property_errors": lv.property_errors, "devices": list(lv.devices),
                   "nets": list(lv.nets), "summary": lv.summary()}
        log(f"  {lv.summary()}")
        lap("lvs")
        res.ok = (md.clean and kd.clean and lv.clean and res.route_drc == 0 and not sta_failing(res.sta)
                  and not (every_cell and res.missing_cells)
                  and len(res.power_grid) == 3 and all(res.power_grid.values()))
    except _Stop:
        res.ok = False
    except (ToolError, pdk.PdkError, OSError) as e:
        res.error = f"{type(e).__name__}: {e}"
    res.runtime_s = round(time.time() - t_start, 1)
    write_text(root / "result.json", json.dumps(asdict(res), indent=1, sort_keys=True))
    return res


class _Stop(Exception):
    """run(signoff=False): stop after OpenROAD."""


def _route_violations(rpt: Path) -> int:
    """Violations in the detailed router's DRC report (one 'violation type' line each)."""
    if not rpt.exists():
        return -1
    return len(re.findall(r"^\s*violation type", rpt.read_text(), re.M | re.I))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m evtrit.block", description=__doc__.split("\n\n")[0])
    ap.add_argument("--build", default=os.environ.get("EVTRIT_BUILD", "build"))
    ap.add_argument("--top", default="block")
    ap.add_argument("--verilog", type=Path)
    ap.add_argument("--sdc", type=Path)
    ap.add_argument("--lef", type=Path, help="library LEF (default lib/evtrit.lef)")
    ap.add_argument("--every-cell", action="store_true",
                    help="fail unless the block uses every row cell of the library (the test block)")
    a = ap.parse_args(argv)
    if (rc := pdk.refused("block")):
        return rc
    r = run(a.build, a.top, a.verilog, a.sdc, a.lef, every_cell=a.every_cell)
    print(r.summary())
    return 0 if r.ok else 1


if __name__ == "__main__":
    sys.exit(main())
