* tgate: transmission gate between A and Y; on while EN = 1 and ENB = 0.
* Source schematic, from the circuit: no command writes it, and LVS refuses a netlist with the
* marks of an extraction (evtrit.provenance).
*.PINLEVELS A=VSS,VDD EN=VSS,VDD ENB=VSS,VDD Y=VSS,VDD
.subckt tgate A EN ENB Y VDD VSS VMID
XMN A EN Y VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP A ENB Y VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
