// tgate: transmission gate
// Functional model (a source file, from the cell's function). Power pins exist under USE_POWER_PINS.
`timescale 1ns/1ps
`celldefine
module tgate (A, EN, ENB, Y
`ifdef USE_POWER_PINS
  , VDD, VSS, VMID
`endif
);
  input A, EN, ENB;
  output Y;
  // a switch used from A to Y: Y follows A while EN = 1 and ENB = 0 and floats otherwise
  // (EN = ENB is not a specified state)
  assign Y = (EN & ~ENB) ? A : 1'bz;
`ifdef USE_POWER_PINS
  inout VDD, VSS, VMID;
`endif
endmodule
`endcelldefine
