* pti: positive ternary inverter (T -> +1, 0 -> +1, +1 -> T), binary-rail output.
* A skewed inverter: a wide LVT pFET (MP: 2 x 1.7 um, drawn as four 0.85 um fingers, m=4)
* against a narrow long-L nFET (MN) puts the switching point near 3VDD/4, between the 0 and
* +1 input levels. With A at VMID, MN conducts (Vgs = VMID): the crowbar current of state 0.
* Source schematic, from the circuit: no command writes it, and LVS refuses a netlist with the
* marks of an extraction (evtrit.provenance).
*.PINLEVELS A=VSS,VMID,VDD Y=VSS,VMID,VDD
.subckt pti A Y VDD VSS VMID
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.85 l=0.35 m=4
.ends
