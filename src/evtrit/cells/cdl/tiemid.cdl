* tiemid: tie to VMID (ternary 0). MND (diode) holds XLD low; MP1 pulls XH to VDD; MN1 pulls XL
* to VSS; the transmission gate MN/MP (gates XH/XL at full swing) ties Y to VMID.
* Source schematic, from the circuit: no command writes it, and LVS refuses a netlist with the
* marks of an extraction (evtrit.provenance).
*.PINLEVELS Y=VSS,VMID,VDD
.subckt tiemid Y VDD VSS VMID
XMND XLD XLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 XL XH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 XH XLD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN Y XH VMID VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XMP Y XL VMID VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15
.ends
