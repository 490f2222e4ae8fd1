* inv_x8: binary inverter, x8 drive: eight times inv_x1's devices, as six fingers.
* Source schematic, from the circuit: no command writes it, and LVS refuses a netlist with the
* marks of an extraction (evtrit.provenance).
*.PINLEVELS A=VSS,VDD Y=VSS,VDD
.subckt inv_x8 A Y VDD VSS VMID
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.87 l=0.15 m=6
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.33 l=0.15 m=6
.ends
