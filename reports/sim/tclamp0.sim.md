# evtrit sim tclamp0

Bench: Magic-extracted netlist of tclamp0 with R and C (39 R, 55 C), ngspice, kit combined models; corners tt_025C_1v80 (tt, 25 C, VDD 1.8 V, VMID 0.9 V), ss_100C_1v60 (ss, 100 C, VDD 1.6 V, VMID 0.8 V).

Decoding windows: binary: 0 <= 0.2 VDD, 1 >= 0.8 VDD; ternary: T <= 0.2 VDD, 0 within 0.1 VDD of VMID, +1 >= 0.8 VDD; anything else is invalid (X).

| corner | marks | NM T | NM 0 | NM +1 | state 0 vs VMID (mV) |
|---|---|---|---|---|---|
| tt_025C_1v80 | pass | - | - | - | 0.03 |
| ss_100C_1v60 | pass | - | - | - | 0.21 |

NM = noise margin as a fraction of VDD, each state's the least of the up and down sweeps (the sweep in brackets; definitions in src/evtrit/bench/ternary.py); mark 10 %.

## Static power (VDD and VMID supplies, |V*I| each, gear, gmin 1e-15)

| corner | sT | s0 | s1 |
|---|---|---|---|
| tt_025C_1v80 | 0.00 nW | 0.00 nW | 1.50 nW |
| ss_100C_1v60 | 0.01 nW | 0.00 nW | 4.67 nW |

## Timing arcs (15 fF load, 60 ps input ramps, 50 % to 50 %)

| corner | input | output from -> to (V) | t_pd (ps) | mid-band (ps) |
|---|---|---|---|---|
| tt_025C_1v80 | T->0 | 0.000 -> 0.900 | 16.98 | - |
| tt_025C_1v80 | T->+1 | 0.000 -> 1.800 | 31.42 | - |
| tt_025C_1v80 | 0->T | 0.900 -> 0.000 | 25.11 | - |
| tt_025C_1v80 | 0->+1 | 0.900 -> 1.800 | 67.91 | - |
| tt_025C_1v80 | +1->T | 1.800 -> 0.000 | 41.67 | 19.99 |
| tt_025C_1v80 | +1->0 | 1.800 -> 0.900 | 73.46 | - |
| ss_100C_1v60 | T->0 | 0.000 -> 0.800 | 25.95 | - |
| ss_100C_1v60 | T->+1 | 0.000 -> 1.600 | 48.95 | - |
| ss_100C_1v60 | 0->T | 0.800 -> 0.000 | 36.89 | - |
| ss_100C_1v60 | 0->+1 | 0.800 -> 1.600 | 91.52 | - |
| ss_100C_1v60 | +1->T | 1.600 -> 0.000 | 57.6 | 29.74 |
| ss_100C_1v60 | +1->0 | 1.600 -> 0.800 | 105.47 | - |

## Notes

- tt_025C_1v80: 6/6 input values match the Verilog model; passing, Y follows A within 0.00 mV over VSS..VDD, the greater of the up and down sweeps (up) (mark 10.0 mV); state 0 within 0.026 mV of VMID (mark 9.51 mV)
- ss_100C_1v60: 6/6 input values match the Verilog model; passing, Y follows A within 0.02 mV over VSS..VDD, the greater of the up and down sweeps (up) (mark 10.0 mV); state 0 within 0.208 mV of VMID (mark 9.51 mV)
