// iso_clamplo: binary isolation clamp-low
// Functional model (a source file, from the cell's function). Power pins exist under USE_POWER_PINS.
`timescale 1ns/1ps
`celldefine
module iso_clamplo (A, EN, Y
`ifdef USE_POWER_PINS
  , VDD, VSS, VMID
`endif
);
  input A, EN;
  output Y;
  assign Y = A & ~EN;  // isolation active (EN = 1) holds Y at 0
`ifdef USE_POWER_PINS
  inout VDD, VSS, VMID;
`endif
endmodule
`endcelldefine
