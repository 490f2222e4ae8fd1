# evtrit sim pti

Bench: Magic-extracted netlist of pti with R and C (36 R, 42 C), ngspice, kit combined models; corners tt_025C_1v80 (tt, 25 C, VDD 1.8 V, VMID 0.9 V), ss_100C_1v60 (ss, 100 C, VDD 1.6 V, VMID 0.8 V).

Decoding windows: binary: 0 <= 0.2 VDD, 1 >= 0.8 VDD; ternary: T <= 0.2 VDD, 0 within 0.1 VDD of VMID, +1 >= 0.8 VDD; anything else is invalid (X).

| corner | marks | NM T | NM 0 | NM +1 | state 0 vs VMID (mV) |
|---|---|---|---|---|---|
| tt_025C_1v80 | pass | 67.15% (up) | 17.15% (up) | 15.90% (down) | - |
| ss_100C_1v60 | pass | 68.84% (up) | 18.84% (up) | 14.16% (down) | - |

NM = noise margin as a fraction of VDD, each state's the least of the up and down sweeps (the sweep in brackets; definitions in src/evtrit/bench/ternary.py); mark 10 %.

## Static power (VDD and VMID supplies, |V*I| each, gear, gmin 1e-15)

| corner | sT | s0 | s1 |
|---|---|---|---|
| tt_025C_1v80 | 0.00 nW | 5185.23 nW | 20.17 nW |
| ss_100C_1v60 | 0.01 nW | 2076.07 nW | 56.25 nW |

## Timing arcs (15 fF load, 60 ps input ramps, 50 % to 50 %)

| corner | input | output from -> to (V) | t_pd (ps) | mid-band (ps) |
|---|---|---|---|---|
| tt_025C_1v80 | T->0 | 1.800 -> 1.788 | - | - |
| tt_025C_1v80 | T->+1 | 1.800 -> 0.000 | 898.89 | 377.75 |
| tt_025C_1v80 | 0->T | 1.788 -> 1.800 | - | - |
| tt_025C_1v80 | 0->+1 | 1.788 -> 0.000 | 759.67 | 377.75 |
| tt_025C_1v80 | +1->T | 0.000 -> 1.800 | 66.44 | - |
| tt_025C_1v80 | +1->0 | 0.000 -> 1.788 | 236.6 | - |
| ss_100C_1v60 | T->0 | 1.600 -> 1.592 | - | - |
| ss_100C_1v60 | T->+1 | 1.600 -> 0.001 | 1660.51 | 696.89 |
| ss_100C_1v60 | 0->T | 1.592 -> 1.600 | - | - |
| ss_100C_1v60 | 0->+1 | 1.592 -> 0.001 | 1406.93 | 696.89 |
| ss_100C_1v60 | +1->T | 0.001 -> 1.600 | 87.01 | - |
| ss_100C_1v60 | +1->0 | 0.001 -> 1.592 | 333.47 | - |

## Notes

- tt_025C_1v80: 3/3 input values match the Verilog model; NM, the least of the up and down sweeps, T: 67.15% (up), 0: 17.15% (up), 1: 15.90% (down) (mark 10%)
- ss_100C_1v60: 3/3 input values match the Verilog model; NM, the least of the up and down sweeps, T: 68.84% (up), 0: 18.84% (up), 1: 14.16% (down) (mark 10%)
