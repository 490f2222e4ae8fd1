* ls_dcvs: 4T DCVS level shifter, complementary inputs A and B = not A on [VSS, VMID] -> output
* Y on [VSS, VDD], non-inverting in A (A = VMID, B = VSS gives Y = VDD).
* MN1 (gate A) pulls X low, MN2 (gate B) pulls Y low; the cross-coupled long-L HVT loads MP1
* (gate Y) and MP2 (gate X) restore the high side. The input pair is wide (six fingers each)
* because it must overpower a fully-on load with only VMID of gate drive.
* Source schematic, from the circuit: no command writes it, and LVS refuses a netlist with the
* marks of an extraction (evtrit.provenance).
*.PINLEVELS A=VSS,VMID B=VSS,VMID Y=VSS,VDD
.subckt ls_dcvs A B Y VDD VSS VMID
XMN1 X A VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 m=6
XMN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 m=6
XMP1 X Y VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1
XMP2 Y X VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1
.ends
