* decap: decoupling capacitor between VDD and VSS. MND (diode) holds XLD low; MP1 pulls XH to
* VDD; MN1 (gate XH, two fingers) pulls XL to VSS and is the nFET capacitor; MPC (gate XL, source
* and drain on VDD, two fingers) is the pFET capacitor.
* Source schematic, from the circuit: no command writes it, and LVS refuses a netlist with the
* marks of an extraction (evtrit.provenance).
.subckt decap VDD VSS VMID
XMND XLD XLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XMN1 XL XH VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 m=2
XMP1 XH XLD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15
XMPC VDD XL VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 m=2
.ends
