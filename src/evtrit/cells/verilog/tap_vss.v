// tap_vss: no logic (tap, fill or decap). Model: power pins only.
`timescale 1ns/1ps
`celldefine
module tap_vss (
`ifdef USE_POWER_PINS
  VDD, VSS, VMID
`endif
);
`ifdef USE_POWER_PINS
  inout VDD, VSS, VMID;
`endif
endmodule
`endcelldefine
