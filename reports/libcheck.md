# Independent Liberty check (evtrit.libcheck)

Last run 2026-12-18 13:19 UTC: 29 row cells at tt_025C_1v80, ss_100C_1v60, 10368 points, 0 outside tolerance, 130 s wall with 6 jobs. A point fails when |Liberty - measured| > rel x |measured| + abs (grid: a table index point; off-grid: the interior point, against the table's bilinear interpolation). What the Liberty states beside its tables (function, three_state, ff, pins, supplies, header) must equal the cell exactly.

| entry | tolerance grid / off-grid | points | failed | worst point: error, share of its tolerance (cell, corner, point) |
|---|---|---|---|---|
| capacitance | 3 % + 0.0001 / 3 % + 0.0001 pF | 54 | 0 | +0.62 %, 0.15 of its tolerance (ls_lo2full, ss_100C_1v60, A) |
| cell_fall | 3 % + 0.002 / 8 % + 0.002 ns | 1488 | 0 | +2.42 %, 0.38 of its tolerance (tgate, ss_100C_1v60, A->Y @(0.2 ns, 0.0005 pF)) |
| cell_leakage_power | 5 % + 5e-05 / 5 % + 5e-05 nW | 58 | 0 | +3.05 %, 0.61 of its tolerance (tclamp0, ss_100C_1v60, cell) |
| cell_rise | 3 % + 0.002 / 8 % + 0.002 ns | 1488 | 0 | +3.32 %, 0.55 of its tolerance (tgate, ss_100C_1v60, A->Y @(0.2 ns, 0.0005 pF)) |
| clock | exact | 2 | 0 | pass (dff_x1, tt_025C_1v80, pins marked clock) |
| direction | exact | 98 | 0 | pass (tiehi, tt_025C_1v80, Y) |
| fall_capacitance | 3 % + 0.0001 / 3 % + 0.0001 pF | 54 | 0 | +0.45 %, 0.12 of its tolerance (ls_hi2full, tt_025C_1v80, A) |
| fall_power | 5 % + 0.0003 / 8 % + 0.0003 pJ | 1516 | 0 | -3.18 %, 0.32 of its tolerance (inv_x16, ss_100C_1v60, A->Y @(0.126491 ns, 0.226274 pF)) |
| fall_transition | 4 % + 0.002 / 15 % + 0.002 ns | 1488 | 0 | +10.73 %, 0.64 of its tolerance (tgate, tt_025C_1v80, A->Y @(0.126491 ns, 0.0141421 pF)) |
| ff | exact | 24 | 0 | pass (dff_x1, tt_025C_1v80, Q at step 1 (D=0, CLK=1; ff clocked_on CLK, next_state D; Q IQ)) |
| function | exact | 68 | 0 | pass (tiehi, tt_025C_1v80, Y at no input (1)) |
| header | exact | 42 | 0 | pass (library, tt_025C_1v80, time_unit) |
| hold_rising | capture passes at the table value + tol, fails at - tol; tol = 20 ps + 0.02 x (D + CLK slew) / 40 ps + 0.04 x (...) | 80 | 0 | pass (dff_x1, tt_025C_1v80, fall_constraint @(D 0.01 ns, CLK 0.01 ns) = 0.0021 ns: D at 0.0225 ns passes) |
| leakage_power | 5 % + 5e-05 / 5 % + 5e-05 nW | 88 | 0 | +3.59 %, 0.72 of its tolerance (ls_hi2full, ss_100C_1v60, when !A) |
| leakage_state | 5 % + 5e-05 / 5 % + 5e-05 nW | 36 | 0 | +3.06 %, 0.61 of its tolerance (tclamp0, ss_100C_1v60, state A=1,EN=1) |
| max_capacitance | transition at the largest slew <= 1.5 ns at M / 1.25, >= 1.5 ns at M x 1.25 | 38 | 0 | pass (inv_x1, tt_025C_1v80, Y) |
| pg_pin | exact | 306 | 0 | pass (tap_vdd, tt_025C_1v80, VDD pg_type) |
| pin_opposite | exact | 2 | 0 | pass (ls_dcvs, tt_025C_1v80, A, B) |
| related_pin | exact | 196 | 0 | pass (tiehi, tt_025C_1v80, Y related_ground_pin) |
| rise_capacitance | 3 % + 0.0001 / 3 % + 0.0001 pF | 54 | 0 | +0.92 %, 0.22 of its tolerance (ls_lo2full, ss_100C_1v60, A) |
| rise_power | 5 % + 0.0003 / 8 % + 0.0003 pJ | 1516 | 0 | +2.52 %, 0.15 of its tolerance (dff_x1, tt_025C_1v80, D pin @(0.2 ns)) |
| rise_transition | 4 % + 0.002 / 15 % + 0.002 ns | 1488 | 0 | -3.36 %, 0.47 of its tolerance (inv_x1, ss_100C_1v60, A->Y @(0.2 ns, 0.0005 pF)) |
| setup_rising | capture passes at the table value + tol, fails at - tol; tol = 20 ps + 0.02 x (D + CLK slew) / 40 ps + 0.04 x (...) | 80 | 0 | pass (dff_x1, tt_025C_1v80, fall_constraint @(D 0.01 ns, CLK 0.01 ns) = 0.1041 ns: D at 0.1245 ns passes) |
| three_state | exact | 8 | 0 | pass (tgate, tt_025C_1v80, Y at A=0,EN=0,ENB=1 (ENB)) |
| timing_sense | exact | 48 | 0 | pass (inv_x1, tt_025C_1v80, A->Y) |
| timing_type | exact | 48 | 0 | pass (inv_x1, tt_025C_1v80, A->Y) |
