* nor2_x1: 2-input NOR. Parallel nFETs, series pFETs (A at VDD, B at Y).
* Source schematic, from the circuit: no command writes it, and LVS refuses a netlist with the
* marks of an extraction (evtrit.provenance).
*.PINLEVELS A=VSS,VDD B=VSS,VDD Y=VSS,VDD
.subckt nor2_x1 A B Y VDD VSS VMID
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA P1 A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPB Y B P1 VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
