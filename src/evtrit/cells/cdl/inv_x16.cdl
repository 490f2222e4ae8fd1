* inv_x16: binary inverter, x16 drive: sixteen times inv_x1's devices, as ten fingers.
* Source schematic, from the circuit: no command writes it, and LVS refuses a netlist with the
* marks of an extraction (evtrit.provenance).
*.PINLEVELS A=VSS,VDD Y=VSS,VDD
.subckt inv_x16 A Y VDD VSS VMID
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.04 l=0.15 m=10
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.6 l=0.15 m=10
.ends
