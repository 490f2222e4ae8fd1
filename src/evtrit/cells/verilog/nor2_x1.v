// nor2_x1: 2-input NOR
// Functional model (a source file, from the cell's function). Power pins exist under USE_POWER_PINS.
`timescale 1ns/1ps
`celldefine
module nor2_x1 (A, B, Y
`ifdef USE_POWER_PINS
  , VDD, VSS, VMID
`endif
);
  input A, B;
  output Y;
  assign Y = ~(A | B);
`ifdef USE_POWER_PINS
  inout VDD, VSS, VMID;
`endif
endmodule
`endcelldefine
