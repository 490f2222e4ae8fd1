// ls_dcvs: 4T DCVS level shifter, VSS-VMID complementary inputs to full swing
// Functional model (a source file, from the cell's function). Power pins exist under USE_POWER_PINS.
`timescale 1ns/1ps
`celldefine
module ls_dcvs (A, B, Y
`ifdef USE_POWER_PINS
  , VDD, VSS, VMID
`endif
);
  input A, B;  // complementary, each swinging VSS..VMID (B = not A)
  output Y;     // full swing VSS..VDD
  assign Y = (A === ~B) ? A : 1'bx;  // A = B is not a specified state
`ifdef USE_POWER_PINS
  inout VDD, VSS, VMID;
`endif
endmodule
`endcelldefine
