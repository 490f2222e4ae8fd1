* buf_x8: buffer. First stage (two fingers) drives X; the x8 output stage (six fingers) drives Y.
* Source schematic, from the circuit: no command writes it, and LVS refuses a netlist with the
* marks of an extraction (evtrit.provenance).
*.PINLEVELS A=VSS,VDD Y=VSS,VDD
.subckt buf_x8 A Y VDD VSS VMID
XMN1 X A VSS VSS sky130_fd_pr__nfet_01v8 w=0.87 l=0.15 m=2
XMP1 X A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.33 l=0.15 m=2
XMN2 Y X VSS VSS sky130_fd_pr__nfet_01v8 w=0.87 l=0.15 m=6
XMP2 Y X VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.33 l=0.15 m=6
.ends
