# evtrit sim sti_subrail

Bench: Magic-extracted netlist of sti_subrail with R and C (482 R, 419 C), ngspice, kit combined models; corners tt_025C_1v80 (tt, 25 C, VDD 1.8 V, VMID 0.9 V), ss_100C_1v60 (ss, 100 C, VDD 1.6 V, VMID 0.8 V).

Decoding windows: binary: 0 <= 0.2 VDD, 1 >= 0.8 VDD; ternary: T <= 0.2 VDD, 0 within 0.1 VDD of VMID, +1 >= 0.8 VDD; anything else is invalid (X).

| corner | marks | NM T | NM 0 | NM +1 | state 0 vs VMID (mV) |
|---|---|---|---|---|---|
| tt_025C_1v80 | pass | 27.00% (down) | 22.50% (up) | 17.22% (up) | 0.00 |
| ss_100C_1v60 | pass | 26.69% (down) | 22.75% (up) | 17.25% (up) | 0.00 |

NM = noise margin as a fraction of VDD, each state's the least of the up and down sweeps (the sweep in brackets; definitions in src/evtrit/bench/ternary.py); mark 10 %.

## Static power (VDD and VMID supplies, |V*I| each, gear, gmin 1e-15)

| corner | sT | s0 | s1 |
|---|---|---|---|
| tt_025C_1v80 | 21.63 nW | 5.04 nW | 5.05 nW |
| ss_100C_1v60 | 60.70 nW | 14.11 nW | 14.06 nW |

## Timing arcs (15 fF load, 60 ps input ramps, 50 % to 50 %)

| corner | input | output from -> to (V) | t_pd (ps) | mid-band (ps) |
|---|---|---|---|---|
| tt_025C_1v80 | T->0 | 1.800 -> 0.900 | 2754.98 | - |
| tt_025C_1v80 | T->+1 | 1.800 -> 0.000 | 1566.06 | 129.15 |
| tt_025C_1v80 | 0->T | 0.900 -> 1.800 | 3208.09 | - |
| tt_025C_1v80 | 0->+1 | 0.900 -> 0.000 | 1461.36 | - |
| tt_025C_1v80 | +1->T | 0.000 -> 1.800 | 3273.87 | - |
| tt_025C_1v80 | +1->0 | 0.000 -> 0.900 | 4962.23 | - |
| ss_100C_1v60 | T->0 | 1.600 -> 0.800 | 4873.99 | - |
| ss_100C_1v60 | T->+1 | 1.600 -> 0.000 | 3625.41 | 174.27 |
| ss_100C_1v60 | 0->T | 0.800 -> 1.600 | 5785.6 | - |
| ss_100C_1v60 | 0->+1 | 0.800 -> 0.000 | 3272.34 | - |
| ss_100C_1v60 | +1->T | 0.000 -> 1.600 | 5913.99 | - |
| ss_100C_1v60 | +1->0 | 0.000 -> 0.800 | 10487.59 | - |

## Beside the paper (reported, not gated)

| quantity | paper (PEX, tt) | ours (PEX, tt) |
|---|---|---|
| 1 -> T mid-band crossing, 15 fF | 69.7 ps | 129.15 ps |
| state-0 static power, VDD + VMID | 14.57 nW | 5.04 nW |

## Notes

- tt_025C_1v80: 3/3 input values match the Verilog model; NM, the least of the up and down sweeps, T: 27.00% (down), 0: 22.50% (up), 1: 17.22% (up) (mark 10%); state 0 within 0.000 mV of VMID (mark 9.51 mV)
- ss_100C_1v60: 3/3 input values match the Verilog model; NM, the least of the up and down sweeps, T: 26.69% (down), 0: 22.75% (up), 1: 17.25% (up) (mark 10%); state 0 within 0.000 mV of VMID (mark 9.51 mV)
