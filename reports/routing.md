# Routing benchmark: gcd on our library and on the kit's sky130hd

Run 2026-12-16 20:56 with `python -m evtrit.routebench --build <a folder outside the repository> --kit -j 2 --timeout 3000 --rtl $FLOW_HOME/designs/src/gcd/gcd.v`: OpenROAD on 2 thread(s) / NUM_CORES=2, CPUs allowed 6,7. Written by evtrit.routebench.

OpenROAD wall time from the floorplan to the routed block (ours: the stages of flow/openroad/flow.tcl; kit: OpenROAD-flow-scripts' steps 2_1_floorplan .. 5_2_route).

| | floorplan -> routed | detailed route | violations per iteration | cells |
|---|---|---|---|---|
| ours (evtrit) | 69.0 s | 68.5 s | [97, 20, 28, 0] | 507 |
| kit (sky130hd) | 259.4 s | 116.7 s | [154, 112, 116, 20, 0] | 223 |

Ratio ours / kit: 0.27 (floorplan -> routed), 0.59 (detailed route).

Ours: 2430 instances with taps and fill, die 166.52 x 130.56 um; detailed-route violations 0; Magic DRC 0, KLayout DRC 0, LVS gcd: unique match (507 devices, 546 nets).

Kit steps (s): 2_1_floorplan 3.1, 2_2_floorplan_macro 0.9, 2_3_floorplan_tapcell 1.0, 2_4_floorplan_pdn 1.0, 3_1_place_gp_skip_io 1.1, 3_2_place_iop 1.0, 3_3_place_gp 2.7, 3_4_place_resized 1.5, 3_5_place_dp 1.5, 4_1_cts 10.3, 5_1_grt 118.7, 5_2_route 116.7. They include what our flow does not run: CTS, timing repair (repair_design / repair_timing in 5_1_grt, against its 1.1 ns clock) and a database load at each step.
