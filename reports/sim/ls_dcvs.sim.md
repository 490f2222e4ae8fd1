# evtrit sim ls_dcvs

Bench: Magic-extracted netlist of ls_dcvs with R and C (102 R, 109 C), ngspice, kit combined models; corners tt_025C_1v80 (tt, 25 C, VDD 1.8 V, VMID 0.9 V), ss_100C_1v60 (ss, 100 C, VDD 1.6 V, VMID 0.8 V).

Decoding windows: binary: 0 <= 0.2 VDD, 1 >= 0.8 VDD; ternary: T <= 0.2 VDD, 0 within 0.1 VDD of VMID, +1 >= 0.8 VDD; anything else is invalid (X).

| corner | marks | NM T | NM 0 | NM +1 | state 0 vs VMID (mV) |
|---|---|---|---|---|---|
| tt_025C_1v80 | pass | - | 13.39% (down) | 13.39% (up) | - |
| ss_100C_1v60 | pass | - | 11.69% (down) | 11.69% (up) | - |

NM = noise margin as a fraction of VDD, each state's the least of the up and down sweeps (the sweep in brackets; definitions in src/evtrit/bench/ternary.py); mark 10 %.

## Static power (VDD and VMID supplies, |V*I| each, gear, gmin 1e-15)

| corner | s0 | s1 |
|---|---|---|
| tt_025C_1v80 | 0.00 nW | 0.00 nW |
| ss_100C_1v60 | 0.04 nW | 0.03 nW |

## Timing arcs (15 fF load, 60 ps input ramps, 50 % to 50 %)

| corner | input | output from -> to (V) | t_pd (ps) | mid-band (ps) |
|---|---|---|---|---|
| tt_025C_1v80 | 0->+1 | 0.000 -> 1.798 | 2835.32 | - |
| tt_025C_1v80 | +1->0 | 1.798 -> 0.000 | 155.83 | 82.51 |
| ss_100C_1v60 | 0->+1 | 0.000 -> 1.600 | 4749.01 | - |
| ss_100C_1v60 | +1->0 | 1.600 -> 0.000 | 368.66 | 230.48 |

## Notes

- tt_025C_1v80: 2/2 input values match the Verilog model; NM, the least of the up and down sweeps, 0: 13.39% (down), 1: 13.39% (up) (mark 10%); output 0.00 mV .. 1.7999 V from A at VSS..VMID, B at VSS..VMID, the highest low and the lowest high (full swing: within 10.0 mV of the rails)
- ss_100C_1v60: 2/2 input values match the Verilog model; NM, the least of the up and down sweeps, 0: 11.69% (down), 1: 11.69% (up) (mark 10%); output 0.00 mV .. 1.6000 V from A at VSS..VMID, B at VSS..VMID, the highest low and the lowest high (full swing: within 10.0 mV of the rails)
