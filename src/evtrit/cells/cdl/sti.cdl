* sti: baseline 20T standard ternary inverter (T -> +1, 0 -> 0, +1 -> T).
* N = NTI(A) (MN1/MP1, weak HVT pull-up: threshold near VDD/4) and P = PTI(A) (MN2/MP2, LVT
* pull-up, long nFET: threshold near 3VDD/4) both see A directly; with A at VMID each conducts a
* crowbar current (the baseline's state-0 static power). MN3/MP3 and MN4/MP4 restore NB = not N
* and PB = not P. MPU (gate NB) pulls Y to VDD for A = T; MND (gate PB) pulls Y to VSS for
* A = +1; the transmission gate MNT/MPT ties Y to VMID for A = 0, enabled by E = NOR(N, PB)
* (MN5A/B, MP5A/B) and EB = NAND(NB, P) (MN6A/B, MP6A/B). No rise filter: a ring of these cells
* may quench to the all-0 state. The 1.7 um pFETs are drawn as 0.85 um fingers (MP2: 2 x 1.7 um
* as m=4; MPU, MPT: m=2 each).
* Source schematic, from the circuit: no command writes it, and LVS refuses a netlist with the
* marks of an extraction (evtrit.provenance).
*.PINLEVELS A=VSS,VMID,VDD Y=VSS,VMID,VDD
.subckt sti A Y VDD VSS VMID
XMN1 N A VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 m=3
XMP1 N A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1
XMN2 P A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
XMP2 P A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.85 l=0.35 m=4
XMN3 NB N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP3 NB N VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN4 PB P VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 PB P VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN5A E N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5B E PB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5A X5 N VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP5B E PB X5 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN6A X6 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN6B EB P X6 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP6A EB NB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP6B EB P VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMPU Y NB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.85 l=0.15 m=2
XMND Y PB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMNT Y E VMID VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15
XMPT Y EB VMID VDD sky130_fd_pr__pfet_01v8_hvt w=0.85 l=0.15 m=2
.ends
