// tiehi: tie-high
// Functional model (a source file, from the cell's function). Power pins exist under USE_POWER_PINS.
`timescale 1ns/1ps
`celldefine
module tiehi (Y
`ifdef USE_POWER_PINS
  , VDD, VSS, VMID
`endif
);
  output Y;
  assign Y = 1'b1;
`ifdef USE_POWER_PINS
  inout VDD, VSS, VMID;
`endif
endmodule
`endcelldefine
