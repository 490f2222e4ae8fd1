// tap_vdd: no logic (tap, fill or decap). Model: power pins only.
`timescale 1ns/1ps
`celldefine
module tap_vdd (
`ifdef USE_POWER_PINS
  VDD, VSS, VMID
`endif
);
`ifdef USE_POWER_PINS
  inout VDD, VSS, VMID;
`endif
endmodule
`endcelldefine
