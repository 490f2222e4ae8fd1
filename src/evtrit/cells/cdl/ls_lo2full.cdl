* ls_lo2full: level shifter, input A on [VSS, VMID] -> output Y on [VSS, VDD], non-inverting
* (A = VMID gives Y = VDD). Feed-forward, no cross-coupled pair, no static current
* in either state. MN pulls LB low when A is at VMID; MP1/MP2 (gates A and Y) pull LB to VDD
* once Y is low and are cut by Y while A is high; the kick MKP (isolated VMID n-well, gate A) +
* MKN (gate Y) lifts LB from VSS to VMID when A falls, and the output inverter MIN/MIP
* (threshold below VMID) turns Y over.
* Source schematic, from the circuit: no command writes it, and LVS refuses a netlist with the
* marks of an extraction (evtrit.provenance).
*.PINLEVELS A=VSS,VMID Y=VSS,VDD
.subckt ls_lo2full A Y VDD VSS VMID
XMN LB A VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 m=2
XMP1 X1 A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1
XMP2 LB Y X1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=2
XMKP K1 A VMID VMID sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMKN LB Y K1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMIN Y LB VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 m=2
XMIP Y LB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
