// dff_x1: positive-edge D flip-flop (static, transmission-gate master-slave), x1
// Functional model (a source file, from the cell's function). Power pins exist under USE_POWER_PINS.
// Pins: D, CLK inputs; Q output. No reset: Q is unknown (x) until the first rising edge of CLK.
`timescale 1ns/1ps
`celldefine
module dff_x1 (D, CLK, Q
`ifdef USE_POWER_PINS
  , VDD, VSS, VMID
`endif
);
  input D, CLK;
  output Q;
  reg q;
  // Q takes the value of D at each rising edge of CLK and holds it otherwise
  always @(posedge CLK) q <= D;
  assign Q = q;
`ifdef USE_POWER_PINS
  inout VDD, VSS, VMID;
`endif
endmodule
`endcelldefine
