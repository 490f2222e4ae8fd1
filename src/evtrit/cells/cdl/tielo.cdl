* tielo: tie-low. A diode-connected pFET holds XH high; XH turns on the nFET that ties Y to VSS.
* Source schematic, from the circuit: no command writes it, and LVS refuses a netlist with the
* marks of an extraction (evtrit.provenance).
*.PINLEVELS Y=VSS,VDD
.subckt tielo Y VDD VSS VMID
XMP XH XH VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN Y XH VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
.ends
