* iso_clamplo: binary isolation clamp-low. AN = not A; Y = NOR(AN, EN): Y follows A while EN = 0
* and is held at 0 while EN = 1.
* Source schematic, from the circuit: no command writes it, and LVS refuses a netlist with the
* marks of an extraction (evtrit.provenance).
*.PINLEVELS A=VSS,VDD EN=VSS,VDD Y=VSS,VDD
.subckt iso_clamplo A EN Y VDD VSS VMID
XMNI AN A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPI AN A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
XMNA Y AN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNE Y EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA P1 AN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
XMPE Y EN P1 VDD sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
.ends
