"""The routing benchmark (evtrit.routebench), without OpenROAD: the log parsers on logs written
for the test (tests/cases/orfs_logs), the ratio, the report, synthesis onto our library (Yosys, seconds)
and the CLI's bad input."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from evtrit import block, cells, routebench

CASES = Path(__file__).parent / "cases"
LOGS = CASES / "orfs_logs"
GCD = Path(os.environ["FLOW_HOME"]) / "designs" / "src" / "gcd" / "gcd.v"    # CI has FLOW_HOME
NOT_BINARY = {"sti", "sti_subrail", "nti", "pti", "tclamp0", "tiemid", "ls_dcvs", "ls_hi2full",
              "ls_lo2full", "tgate", "iso_clamplo", *block.PHYSICAL, "decap"}


def test_elapsed_seconds():
    assert routebench.elapsed_seconds("Elapsed time: 0:02.50[h:]min:sec. CPU") == pytest.approx(2.5)
    assert routebench.elapsed_seconds("Elapsed time: 1:02:03.25[h:]min:sec.") == pytest.approx(3723.25)
    assert routebench.elapsed_seconds("no time here") is None


def test_kit_steps_floorplan_to_route():
    steps = routebench.kit_steps(LOGS)
    # synthesis (1_2), fill (5_3) and a step still running (.tmp.log) are not counted
    assert steps == {"2_1_floorplan": pytest.approx(2.5), "5_2_route": pytest.approx(3723.25)}


def test_violations_per_iteration():
    assert routebench.violations((LOGS / "5_2_route.log").read_text()) == [40, 3, 0]


def test_ratio():
    assert routebench.ratio(300.0, 150.0) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        routebench.ratio(1.0, 0.0)


def test_report_computes_the_ratio():
    ours = {"finished": True, "pr_s": 30.0, "droute_s": 20.0, "route_iterations": [5, 0], "cells": 500,
            "instances": 700, "die_um": [100.0, 90.0], "route_drc": 0, "drc_magic": 0, "drc_klayout": 0,
            "lvs": "match", "error": "", "timeout_s": 1200}
    kit = {"pr_s": 20.0, "droute_s": 10.0, "route_iterations": [7, 0], "steps": {"2_1_floorplan": 20.0},
           "error": "", "cells": 200}
    text = routebench.report(ours, kit, 2, [6, 7], "python -m evtrit.routebench -j 2", "2026-01-01 00:00")
    assert "Ratio ours / kit: 1.50 (floorplan -> routed), 2.00 (detailed route)" in text
    stopped = dict(ours, finished=False, last_stage="detailed_route")
    # a run the wall-clock guard stopped gives no figure, not a lower bound
    text = routebench.report(dict(stopped, error="openroad killed by the 1200 s wall-clock guard"), kit, 2, [6, 7], "c", "d")
    assert "Ratio ours / kit: not measured (ours did not finish (stopped in detailed_route" in text, text
    assert ">=" not in text and "30.0 s" not in text


def test_report_names_no_folder_outside_the_repository(tmp_path):
    """The report's command line names the build folder inside the repository by its relative
    path, the RTL under FLOW_HOME from $FLOW_HOME, and a folder anywhere else by its role only."""
    import argparse
    flow = os.environ["FLOW_HOME"]
    a = argparse.Namespace(build="build", kit=True, jobs=2, timeout=3000, rtl=GCD)
    assert routebench.command_line(a, flow) == ("python -m evtrit.routebench --build build --kit -j 2 "
                                                "--timeout 3000 --rtl $FLOW_HOME/designs/src/gcd/gcd.v")
    a.build, a.rtl = str(tmp_path / "rb"), tmp_path / "gcd.v"
    line = routebench.command_line(a, flow)
    assert str(tmp_path) not in line and line.count("<a folder outside the repository>") == 2


def test_gcd_synthesizes_onto_binary_cells(tmp_path):
    out = tmp_path / "gcd.v"
    net = routebench.synthesize(GCD, "gcd", out)
    text = out.read_text()
    assert "assign" not in text and "[" not in block.strip_comments(text)
    assert ("req_msg_0", "input") in net.ports and ("resp_msg_15", "output") in net.ports
    lef = block.lef_sizes((block.LIB / "evtrit.lef").read_text())
    for master, name, pins in net.insts:
        assert master in lef and master not in NOT_BINARY, (name, master)
        assert set(pins) == set(cells.get(master).pins), (name, master, pins)
    assert sum(m == "dff_x1" for m, _, _ in net.insts) > 0


def test_synthesis_leaves_no_assign(tmp_path):
    rtl = tmp_path / "ft.v"
    rtl.write_text("module ft(input [1:0] a, input clk, output [1:0] y, output one, output zero,\n"
                   "          output q, output q2);\n"
                   "  reg r; always @(posedge clk) r <= a[0] ^ a[1];\n"
                   "  assign y = a; assign one = 1'b1; assign zero = 1'b0; assign q = r; assign q2 = r;\n"
                   "endmodule\n")
    net = routebench.synthesize(rtl, "ft", tmp_path / "ft_net.v")
    assert "assign" not in (tmp_path / "ft_net.v").read_text()
    masters = [m for m, _, _ in net.insts]
    assert {"tiehi", "tielo", "buf_x4", "dff_x1"} <= set(masters)


# ---- the synthesized netlist computes its RTL (flow/yosys/equiv.tcl) ---------------------------------
WRONG_NAND = Path(__file__).parent / "fixtures" / "c-liberty-function" / "nand2_as_nor" / "evtrit__tt_025C_1v80.lib"
NOR_NAND = ("module t(input a, b, c, output y, z);\n"
            "  assign y = ~(a | b);\n  assign z = ~(a & c);\nendmodule\n")


def test_a_function_the_liberty_gets_wrong_fails_synthesis(tmp_path):
    """On a library whose nand2_x1 says it is a NOR, synthesis maps a NOR onto nand2_x1: gcd and
    a two-gate design fail the proof; on the committed library both pass, the NOR on nor2_x1."""
    rtl = tmp_path / "t.v"
    rtl.write_text(NOR_NAND)
    net = routebench.synthesize(rtl, "t", tmp_path / "good" / "t.v")
    assert sorted(m for m, _, _ in net.insts) == ["nand2_x1", "nor2_x1"]
    for design, top in ((rtl, "t"), (GCD, "gcd")):
        with pytest.raises(routebench.ToolError, match=f"does not compute {top} within "
                           f"{routebench.EQUIV_DEPTH} cycles: its outputs differ from the RTL's"):
            routebench.synthesize(design, top, tmp_path / "wrong" / f"{top}.v", WRONG_NAND)


def test_a_wrong_gate_in_the_netlist_fails_the_proof(tmp_path):
    """One gcd gate changed in the synthesized netlist (a nand2_x1 made a nor2_x1, and one made
    an inverter's input the other net) fails; the netlist as written passes."""
    out = tmp_path / "gcd.v"
    net = routebench.synthesize(GCD, "gcd", out)
    text = out.read_text()
    for damaged in (text.replace("nand2_x1 ", "nor2_x1 ", 1), _swap_first_inputs(text)):
        bad = tmp_path / "bad" / "gcd.v"
        bad.parent.mkdir(exist_ok=True)
        bad.write_text(damaged)
        with pytest.raises(routebench.ToolError, match="its outputs differ from the RTL's"):
            routebench.check_function(GCD, "gcd", bad, block.parse_verilog(bad, "gcd"))
    routebench.check_function(GCD, "gcd", out, net)


def _swap_first_inputs(text: str) -> str:
    """The first nor2_x1 whose A and B nets differ gets A on a net of another gate (B's of the
    next nand2_x1): one wrong wire."""
    import re
    nand = re.search(r"nand2_x1 \S+ \(\s*\.A\(([^)]+)\),\s*\.B\(([^)]+)\)", text)
    m = re.search(r"(nor2_x1 \S+ \(\s*\.A\()([^)]+)(\))", text)
    assert nand and m and m.group(2) != nand.group(2)
    return text[:m.start(2)] + nand.group(2) + text[m.end(2):]


@pytest.mark.parametrize("stages,caught", [(5, True), (6, False)])
def test_the_proof_reaches_its_depth(tmp_path, stages, caught):
    """The proof is bounded at 6 cycles (README): a netlist whose output differs from the RTL's
    only after a shift register of ``stages`` flip-flops (the RTL passes d, the netlist !d) fails
    when the difference reaches the output within 6 cycles (5 stages) and is not seen beyond."""
    def sr(name, inv):
        return (f"module {name}(input clk, d, output q);\n  reg [{stages - 1}:0] s;\n"
                f"  always @(posedge clk) s <= {{s[{stages - 2}:0], {'~' if inv else ''}d}};\n"
                f"  assign q = s[{stages - 1}];\nendmodule\n")
    gold, gate = tmp_path / "gold.v", tmp_path / "gate.v"
    gold.write_text(sr("sr", False))
    gate.write_text(sr("sr", True))
    net = routebench.synthesize(gate, "sr", tmp_path / "net" / "sr.v")
    if caught:
        with pytest.raises(routebench.ToolError, match="its outputs differ"):
            routebench.check_function(gold, "sr", tmp_path / "net" / "sr.v", net)
    else:
        routebench.check_function(gold, "sr", tmp_path / "net" / "sr.v", net)


def test_missing_rtl_exits_2_with_one_line(tmp_path):
    p = subprocess.run([sys.executable, "-m", "evtrit.routebench", "--no-kit", "--build", str(tmp_path),
                        "--rtl", str(tmp_path / "missing.v"), "--report", str(tmp_path / "r.md")],
                       capture_output=True, text=True, timeout=60)
    assert p.returncode == 2
    assert len(p.stderr.strip().splitlines()) == 1 and "missing.v" in p.stderr
    assert not (tmp_path / "r.md").exists() and not (tmp_path / "routebench").exists()


def test_gcd_routes_to_zero_violations(tmp_path):
    """Issue 10's block: gcd synthesized onto our library places and routes to 0 violations in
    a bounded number of detailed-route iterations (the sign-off of a routed block is the test
    block's, tests/test_block.py; reports/routing.md has the full run beside the kit's)."""
    net = routebench.synthesize(GCD, "gcd", tmp_path / "gcd.v")
    r = block.run(tmp_path, top="gcd", verilog=tmp_path / "gcd.v", sdc=routebench.SDC, signoff=False)
    assert not r.error, r.error
    assert r.route_drc == 0 and r.route_iterations and r.route_iterations[-1] == 0, r.summary()
    assert len(r.route_iterations) <= 10, r.route_iterations
    assert r.power_grid == {"VDD": True, "VSS": True, "VMID": True}
    assert r.instances >= len(net.insts)
    # the floorplan-to-routed figure (OpenROAD's own stage stamps) against the wall time of the
    # OpenROAD process measured by Python: never more, and most of it (gcd's parasitics and
    # writing take a second or two)
    assert 0.8 * r.times["openroad"] <= r.pr_s <= r.times["openroad"] + 0.5, (r.pr_s, r.times)


def test_stage_seconds_of_a_stopped_run():
    text = "EVTRIT_STAGE floorplan 1000\nEVTRIT_STAGE global_route 3500\nEVTRIT_STAGE detailed_route 4000\n"
    assert block.stage_seconds(text) == {"floorplan": 2.5, "global_route": 0.5}
    # stopped inside detailed routing: that stage lasted at least until the guard fired
    assert block.stage_seconds(text, end_ms=10000)["detailed_route"] == 6.0
