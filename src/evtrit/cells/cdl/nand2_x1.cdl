* nand2_x1: 2-input NAND. Series nFETs (A at VSS, B at Y), parallel pFETs.
* Source schematic, from the circuit: no command writes it, and LVS refuses a netlist with the
* marks of an extraction (evtrit.provenance).
*.PINLEVELS A=VSS,VDD B=VSS,VDD Y=VSS,VDD
.subckt nand2_x1 A B Y VDD VSS VMID
XMNA N1 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB Y B N1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
