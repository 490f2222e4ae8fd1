* nti: negative ternary inverter (T -> +1, 0 -> T, +1 -> T), binary-rail output.
* A skewed inverter: a wide nFET (MN, three fingers) against a weak long-L HVT pFET (MP) puts
* the switching point near VDD/4, between the T and 0 input levels. With A at VMID, MP still
* conducts a little (Vsg = VMID): a small crowbar current in state 0.
* Source schematic, from the circuit: no command writes it, and LVS refuses a netlist with the
* marks of an extraction (evtrit.provenance).
*.PINLEVELS A=VSS,VMID,VDD Y=VSS,VMID,VDD
.subckt nti A Y VDD VSS VMID
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 m=3
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1
.ends
