# evtrit sim nti

Bench: Magic-extracted netlist of nti with R and C (21 R, 30 C), ngspice, kit combined models; corners tt_025C_1v80 (tt, 25 C, VDD 1.8 V, VMID 0.9 V), ss_100C_1v60 (ss, 100 C, VDD 1.6 V, VMID 0.8 V).

Decoding windows: binary: 0 <= 0.2 VDD, 1 >= 0.8 VDD; ternary: T <= 0.2 VDD, 0 within 0.1 VDD of VMID, +1 >= 0.8 VDD; anything else is invalid (X).

| corner | marks | NM T | NM 0 | NM +1 | state 0 vs VMID (mV) |
|---|---|---|---|---|---|
| tt_025C_1v80 | pass | 28.83% (up) | 13.94% (down) | 63.94% (down) | - |
| ss_100C_1v60 | pass | 28.96% (up) | 13.77% (down) | 63.77% (down) | - |

NM = noise margin as a fraction of VDD, each state's the least of the up and down sweeps (the sweep in brackets; definitions in src/evtrit/bench/ternary.py); mark 10 %.

## Static power (VDD and VMID supplies, |V*I| each, gear, gmin 1e-15)

| corner | sT | s0 | s1 |
|---|---|---|---|
| tt_025C_1v80 | 0.00 nW | 22.93 nW | 0.00 nW |
| ss_100C_1v60 | 0.02 nW | 15.85 nW | 0.00 nW |

## Timing arcs (15 fF load, 60 ps input ramps, 50 % to 50 %)

| corner | input | output from -> to (V) | t_pd (ps) | mid-band (ps) |
|---|---|---|---|---|
| tt_025C_1v80 | T->0 | 1.800 -> 0.000 | 219.48 | 115.24 |
| tt_025C_1v80 | T->+1 | 1.800 -> 0.000 | 35.69 | 10.43 |
| tt_025C_1v80 | 0->T | 0.000 -> 1.800 | 1971.03 | - |
| tt_025C_1v80 | 0->+1 | 0.000 -> 0.000 | - | - |
| tt_025C_1v80 | +1->T | 0.000 -> 1.800 | 2077.86 | - |
| tt_025C_1v80 | +1->0 | 0.000 -> 0.000 | - | - |
| ss_100C_1v60 | T->0 | 1.600 -> 0.000 | 531.68 | 303.23 |
| ss_100C_1v60 | T->+1 | 1.600 -> 0.000 | 46.26 | 14.79 |
| ss_100C_1v60 | 0->T | 0.000 -> 1.600 | 3240.72 | - |
| ss_100C_1v60 | 0->+1 | 0.000 -> 0.000 | - | - |
| ss_100C_1v60 | +1->T | 0.000 -> 1.600 | 3459.49 | - |
| ss_100C_1v60 | +1->0 | 0.000 -> 0.000 | - | - |

## Notes

- tt_025C_1v80: 3/3 input values match the Verilog model; NM, the least of the up and down sweeps, T: 28.83% (up), 0: 13.94% (down), 1: 63.94% (down) (mark 10%)
- ss_100C_1v60: 3/3 input values match the Verilog model; NM, the least of the up and down sweeps, T: 28.96% (up), 0: 13.77% (down), 1: 63.77% (down) (mark 10%)
