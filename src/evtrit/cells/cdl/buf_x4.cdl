* buf_x4: buffer. First stage (x1) drives X; the x4 output stage (three fingers) drives Y.
* Source schematic, from the circuit: no command writes it, and LVS refuses a netlist with the
* marks of an extraction (evtrit.provenance).
*.PINLEVELS A=VSS,VDD Y=VSS,VDD
.subckt buf_x4 A Y VDD VSS VMID
XMN1 X A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 X A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN2 Y X VSS VSS sky130_fd_pr__nfet_01v8 w=0.87 l=0.15 m=3
XMP2 Y X VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.33 l=0.15 m=3
.ends
