* dff_x1: positive-edge D flip-flop, static transmission-gate master-slave.
* CB = not CLK; master D -> TG1 (CLK = 0) -> M, M -> INV1 -> MB -> INV2 -> MF,
* MF -> TG2 (CLK = 1) -> M; slave MB -> TG3 (CLK = 1) -> S, S -> INV3 -> Q -> INV4 -> SF,
* SF -> TG4 (CLK = 0) -> S. Q = D sampled at the rising edge of CLK.
* Source schematic, from the circuit: no command writes it, and LVS refuses a netlist with the
* marks of an extraction (evtrit.provenance).
*.PINLEVELS D=VSS,VDD CLK=VSS,VDD Q=VSS,VDD
.subckt dff_x1 D CLK Q VDD VSS VMID
* clock inverter
XMNC CB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPC CB CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* TG1: D to M while CLK = 0
XMN1 D CB M VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 D CLK M VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* INV1: M -> MB
XMNI1 MB M VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPI1 MB M VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* INV2: MB -> MF
XMNI2 MF MB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPI2 MF MB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* TG2: MF to M while CLK = 1 (master keeper)
XMN2 M CLK MF VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 M CB MF VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* TG3: MB to S while CLK = 1
XMN3 MB CLK S VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP3 MB CB S VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* INV3: S -> Q
XMNI3 Q S VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPI3 Q S VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* INV4: Q -> SF
XMNI4 SF Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPI4 SF Q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* TG4: SF to S while CLK = 0 (slave keeper)
XMN4 S CB SF VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP4 S CLK SF VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
