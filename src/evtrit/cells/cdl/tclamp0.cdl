* tclamp0: ternary clamp-to-0 isolation (Kleene-guard style), EN active high.
* EN = 0: the pass gate MPN/MPP connects A to Y (all three ternary levels pass); EN = 1: the pass
* gate opens and the clamp gate MCN/MCP ties Y to VMID (ternary 0, the safe value). MIN/MIP make
* ENB = not EN. The pFETs are LVT (body VDD) so that VMID passes with VMID of gate drive.
* Non-restoring: Y is driven through a transmission gate from A's driver while passing.
* Source schematic, from the circuit: no command writes it, and LVS refuses a netlist with the
* marks of an extraction (evtrit.provenance).
*.PINLEVELS A=VSS,VMID,VDD EN=VSS,VDD Y=VSS,VMID,VDD
.subckt tclamp0 A EN Y VDD VSS VMID
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMPN Y ENB A VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 m=2
XMPP Y EN A VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2
XMCN Y EN VMID VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15
XMCP Y ENB VMID VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
.ends
