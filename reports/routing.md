# Routing benchmark: gcd on our library and on the kit's sky130hd

Run 2026-12-16 19:38 with `python -m evtrit.routebench --build build -j 2 --kit --timeout 1200`: OpenROAD on 2 thread(s) / NUM_CORES=2, CPUs allowed 6,7. Written by evtrit.routebench (issue 10).

OpenROAD wall time from the floorplan to the routed block (ours: the stages of flow/openroad/flow.tcl; kit: OpenROAD-flow-scripts' steps 2_1_floorplan .. 5_2_route).

| | floorplan -> routed | detailed route | violations per iteration | cells |
|---|---|---|---|---|
| ours (evtrit) | >= 1199.9 s | >= 1199.4 s | [744, 638, 627, 395, 262, 223, 187] | 507 |
| kit (sky130hd) | 219.9 s | 97.2 s | [154, 112, 116, 20, 0] | 223 |

Ratio ours / kit: >= 5.46 (floorplan -> routed), >= 12.34 (detailed route); ours stopped by the 1200 s guard in detailed_route, so its figures are lower bounds.

Ours: die 166.52 x 130.56 um; not routed within the guard, so no DRC or LVS (ToolError: openroad killed by the 1200 s wall-clock guard; see /work/wt-gcd/build/routebench/ours/block/openroad.log).

Kit steps (s): 2_1_floorplan 2.8, 2_2_floorplan_macro 0.9, 2_3_floorplan_tapcell 0.9, 2_4_floorplan_pdn 1.0, 3_1_place_gp_skip_io 1.0, 3_2_place_iop 0.9, 3_3_place_gp 2.5, 3_4_place_resized 1.4, 3_5_place_dp 1.3, 4_1_cts 9.1, 5_1_grt 101.0, 5_2_route 97.2. They include what our flow does not run: CTS, timing repair (repair_design / repair_timing in 5_1_grt, against its 1.1 ns clock) and a database load at each step.
