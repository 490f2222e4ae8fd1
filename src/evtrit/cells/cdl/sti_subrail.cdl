* sti_subrail: sub-rail zero-crowbar standard ternary inverter (T -> +1, 0 -> 0, +1 -> T), 30T.
* Topology after the paper's q27_STI_HF (split sub-rail detectors, feed-forward
* shifters, LVT helper, NOR2 + rise filter on the VMID gate), re-sized for SKY130A (evtrit).
* Nets: LD low-detector output (VSS..VMID, at VMID iff A = T); HD high-detector output
* (VMID..VDD, at VMID iff A = +1); LB (full swing, low iff A = T) and L = not LB; H (full swing,
* high iff A = +1) and HB = not H; E (high iff A = 0) and EB = not E.
* No transistor path joins two supplies in any of the three steady states (static power is
* leakage only); see docs/ternary-design.md.
* Source schematic, from the circuit: no command writes it, and LVS refuses a netlist with the
* marks of an extraction (evtrit.provenance).
*.PINLEVELS A=VSS,VMID,VDD Y=VSS,VMID,VDD
.subckt sti_subrail A Y VDD VSS VMID
* Low detector on the sub-rail [VSS, VMID]: MDLN and MDLP (LVT, isolated VMID n-well, body VMID).
XMDLN LD A VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 m=3
XMDLP LD A VMID VMID sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 m=2
* High detector on the sub-rail [VMID, VDD]: MDHN (source VMID, body VSS) and MDHP (HVT) with
* the parallel LVT helper MDHH, which keeps HD rising when MDHP sees only Vsg = VMID.
XMDHN HD A VMID VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 m=4
XMDHP HD A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=3
XMDHH HD A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 m=2
* Low-side shifter LD -> LB, L (no cross-coupled pair). MLN pulls LB low while LD is at VMID;
* MLP1/MLP2 (gates LD, L) pull LB to VDD and are cut by L in state T; the kick MLKP (VMID well,
* gate LD) + MLKN (gate Y) lifts LB from VSS to VMID when LD falls, until Y has left VDD, and
* the inverter MLIN/MLIP (threshold below VMID) turns L over.
XMLN LB LD VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 m=2
XMLP1 X1 LD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMLP2 LB L X1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=2
XMLKP K1 LD VMID VMID sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMLKN LB Y K1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMLIN L LB VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 m=2
XMLIP L LB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* High-side shifter HD -> H, HB, the mirror image. MHP (LVT) pulls H to VDD while HD is at VMID;
* MHN1/MHN2 (gates HD, HB) hold H at VSS and are cut by HB in state +1; the kick MHKN (source
* VMID, gate HD) + MHKP (gate Y) pulls H from VDD to VMID when HD rises, until Y has left VSS,
* and the inverter MHIN/MHIP (threshold above VMID) turns HB over. MHC (gate LD) clears H in
* state T, so the exit from +1 towards T never depends on the body-effect-limited kick alone.
XMHP H HD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XMHN1 H HD X2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMHN2 X2 HB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMHKN K2 HD VMID VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 m=3
XMHKP H Y K2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XMHIN HB H VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XMHIP HB H VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XMHC H LD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* Rail drivers: MPU (gate LB) pulls Y to VDD for A = T; MND (gate H) pulls Y to VSS for A = +1.
* MPU (1.7 um) is drawn as two 0.85 um fingers (m=2).
XMPU Y LB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.85 l=0.15 m=2
XMND Y H VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* NOR2 -> E: series pull-up MRP1/MRP2 (gates L, H; L = 0.35, weak: slow rise) against the fast
* pull-downs MRN1 (gate LD, which rises well before L when A falls to T) and MRN2 (gate H), and
* the inverter MEN/MEP (weak pull-down): the asymmetric rise filter. E rises late and falls
* early, so the VMID gate does not fire during T <-> +1 transitions.
XMRP1 X3 L VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35
XMRP2 E H X3 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35
XMRN1 E LD VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 m=2
XMRN2 E H VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMEN EB E VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMEP EB E VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* VMID transmission gate (each device has only VMID of gate drive: the pFET is LVT, body VDD).
* MTP (1.7 um) is drawn as two 0.85 um fingers (m=2).
XMTN Y E VMID VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15
XMTP Y EB VMID VDD sky130_fd_pr__pfet_01v8_lvt w=0.85 l=0.35 m=2
.ends
