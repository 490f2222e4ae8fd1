* tap_vmid: well or substrate tap: no devices.
* Source schematic, from the circuit: no command writes it, and LVS refuses a netlist with the
* marks of an extraction (evtrit.provenance).
.subckt tap_vmid VDD VSS VMID
.ends
