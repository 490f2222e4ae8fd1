# evtrit sim sti

Bench: Magic-extracted netlist of sti with R and C (256 R, 231 C), ngspice, kit combined models; corners tt_025C_1v80 (tt, 25 C, VDD 1.8 V, VMID 0.9 V), ss_100C_1v60 (ss, 100 C, VDD 1.6 V, VMID 0.8 V).

Decoding windows: binary: 0 <= 0.2 VDD, 1 >= 0.8 VDD; ternary: T <= 0.2 VDD, 0 within 0.1 VDD of VMID, +1 >= 0.8 VDD; anything else is invalid (X).

| corner | marks | NM T | NM 0 | NM +1 | state 0 vs VMID (mV) |
|---|---|---|---|---|---|
| tt_025C_1v80 | pass | 32.94% (up) | 16.89% (up) | 25.89% (up) | 0.00 |
| ss_100C_1v60 | pass | 33.13% (up) | 16.63% (up) | 24.19% (up) | 0.00 |

NM = noise margin as a fraction of VDD, each state's the least of the up and down sweeps (the sweep in brackets; definitions in src/evtrit/bench/ternary.py); mark 10 %.

## Static power (VDD and VMID supplies, |V*I| each, gear, gmin 1e-15)

| corner | sT | s0 | s1 |
|---|---|---|---|
| tt_025C_1v80 | 0.01 nW | 5208.13 nW | 20.19 nW |
| ss_100C_1v60 | 0.06 nW | 2091.93 nW | 56.29 nW |

## Timing arcs (15 fF load, 60 ps input ramps, 50 % to 50 %)

| corner | input | output from -> to (V) | t_pd (ps) | mid-band (ps) |
|---|---|---|---|---|
| tt_025C_1v80 | T->0 | 1.800 -> 0.900 | 561.11 | - |
| tt_025C_1v80 | T->+1 | 1.800 -> 0.000 | 671.01 | 65.09 |
| tt_025C_1v80 | 0->T | 0.900 -> 1.800 | 1217.02 | - |
| tt_025C_1v80 | 0->+1 | 0.900 -> 0.000 | 676.81 | - |
| tt_025C_1v80 | +1->T | 0.000 -> 1.800 | 1163.79 | - |
| tt_025C_1v80 | +1->0 | 0.000 -> 0.900 | 598.3 | - |
| ss_100C_1v60 | T->0 | 1.600 -> 0.800 | 1056.19 | - |
| ss_100C_1v60 | T->+1 | 1.600 -> 0.000 | 1185.82 | 111.88 |
| ss_100C_1v60 | 0->T | 0.800 -> 1.600 | 2047.21 | - |
| ss_100C_1v60 | 0->+1 | 0.800 -> 0.000 | 1208.91 | - |
| ss_100C_1v60 | +1->T | 0.000 -> 1.600 | 2022.58 | - |
| ss_100C_1v60 | +1->0 | 0.000 -> 0.800 | 984.54 | - |

## Notes

- tt_025C_1v80: 3/3 input values match the Verilog model; NM, the least of the up and down sweeps, T: 32.94% (up), 0: 16.89% (up), 1: 25.89% (up) (mark 10%); state 0 within 0.000 mV of VMID (mark 9.51 mV)
- ss_100C_1v60: 3/3 input values match the Verilog model; NM, the least of the up and down sweeps, T: 33.13% (up), 0: 16.63% (up), 1: 24.19% (up) (mark 10%); state 0 within 0.000 mV of VMID (mark 9.51 mV)
