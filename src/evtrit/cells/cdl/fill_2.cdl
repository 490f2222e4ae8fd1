* fill_2: fill: no devices.
* Source schematic, from the circuit: no command writes it, and LVS refuses a netlist with the
* marks of an extraction (evtrit.provenance).
.subckt fill_2 VDD VSS VMID
.ends
