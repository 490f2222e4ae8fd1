* ls_hi2full: level shifter, input A on [VMID, VDD] -> output Y on [VSS, VDD], non-inverting
* (A = VDD gives Y = VDD). Feed-forward, no cross-coupled pair, no static current
* in either state. MP (LVT) pulls H to VDD when A is at VMID; MN1/MN2 (gates A and Y) hold H at
* VSS and are cut by Y while A is at VMID; the kick MKN (source VMID, gate A) + MKP (gate Y)
* pulls H from VDD to VMID when A rises, and the output inverter MIN/MIP (threshold above VMID)
* turns Y over. MP (1.7 um) is drawn as two 0.85 um fingers (m=2).
* Source schematic, from the circuit: no command writes it, and LVS refuses a netlist with the
* marks of an extraction (evtrit.provenance).
*.PINLEVELS A=VMID,VDD Y=VSS,VDD
.subckt ls_hi2full A Y VDD VSS VMID
XMP H A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.85 l=0.35 m=2
XMN1 H A X2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XMN2 X2 Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMKN K2 A VMID VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 m=5
XMKP H Y K2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XMIN Y H VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
XMIP Y H VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
.ends
