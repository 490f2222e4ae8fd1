* inv_x4: binary inverter, x4 drive: four times inv_x1's devices, as three fingers.
* Source schematic, from the circuit: no command writes it, and LVS refuses a netlist with the
* marks of an extraction (evtrit.provenance).
*.PINLEVELS A=VSS,VDD Y=VSS,VDD
.subckt inv_x4 A Y VDD VSS VMID
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.87 l=0.15 m=3
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.33 l=0.15 m=3
.ends
