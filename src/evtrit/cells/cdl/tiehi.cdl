* tiehi: tie-high. A diode-connected nFET holds XL low; XL turns on the pFET that ties Y to VDD.
* Source schematic, from the circuit: no command writes it, and LVS refuses a netlist with the
* marks of an extraction (evtrit.provenance).
*.PINLEVELS Y=VSS,VDD
.subckt tiehi Y VDD VSS VMID
XMN XL XL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP Y XL VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends
