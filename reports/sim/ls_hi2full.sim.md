# evtrit sim ls_hi2full

Bench: Magic-extracted netlist of ls_hi2full with R and C (73 R, 78 C), ngspice, kit combined models; corners tt_025C_1v80 (tt, 25 C, VDD 1.8 V, VMID 0.9 V), ss_100C_1v60 (ss, 100 C, VDD 1.6 V, VMID 0.8 V).

Decoding windows: binary: 0 <= 0.2 VDD, 1 >= 0.8 VDD; ternary: T <= 0.2 VDD, 0 within 0.1 VDD of VMID, +1 >= 0.8 VDD; anything else is invalid (X).

| corner | marks | NM T | NM 0 | NM +1 | state 0 vs VMID (mV) |
|---|---|---|---|---|---|
| tt_025C_1v80 | pass | - | 15.22% (down) | 12.39% (up) | - |
| ss_100C_1v60 | pass | - | 16.50% (down) | 11.00% (up) | - |

NM = noise margin as a fraction of VDD, each state's the least of the up and down sweeps (the sweep in brackets; definitions in src/evtrit/bench/ternary.py); mark 10 %.

## Static power (VDD and VMID supplies, |V*I| each, gear, gmin 1e-15)

| corner | s0 | s1 |
|---|---|---|
| tt_025C_1v80 | 5.41 nW | 10.09 nW |
| ss_100C_1v60 | 16.17 nW | 28.15 nW |

## Timing arcs (15 fF load, 60 ps input ramps, 50 % to 50 %)

| corner | input | output from -> to (V) | t_pd (ps) | mid-band (ps) |
|---|---|---|---|---|
| tt_025C_1v80 | 0->+1 | 0.000 -> 1.800 | 1856.17 | - |
| tt_025C_1v80 | +1->0 | 1.800 -> 0.000 | 1266.71 | 506.6 |
| ss_100C_1v60 | 0->+1 | 0.000 -> 1.600 | 3989.79 | - |
| ss_100C_1v60 | +1->0 | 1.600 -> 0.000 | 2138.34 | 917.64 |

## Notes

- tt_025C_1v80: 2/2 input values match the Verilog model; NM, the least of the up and down sweeps, 0: 15.22% (down), 1: 12.39% (up) (mark 10%); output 0.06 mV .. 1.8000 V from A at VMID..VDD, the highest low and the lowest high (full swing: within 10.0 mV of the rails)
- ss_100C_1v60: 2/2 input values match the Verilog model; NM, the least of the up and down sweeps, 0: 16.50% (down), 1: 11.00% (up) (mark 10%); output 0.36 mV .. 1.6000 V from A at VMID..VDD, the highest low and the lowest high (full swing: within 10.0 mV of the rails)
