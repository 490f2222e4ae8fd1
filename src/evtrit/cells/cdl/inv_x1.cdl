* inv_x1: binary inverter, x1 drive.
* Source schematic, from the circuit: no command writes it, and LVS refuses a netlist with the
* marks of an extraction (evtrit.provenance).
*.PINLEVELS A=VSS,VDD Y=VSS,VDD
.subckt inv_x1 A Y VDD VSS VMID
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
