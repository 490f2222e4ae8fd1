// ls_hi2full: level shifter, VMID-VDD input to full swing (non-inverting)
// Functional model (a source file, from the cell's function). Power pins exist under USE_POWER_PINS.
`timescale 1ns/1ps
`celldefine
module ls_hi2full (A, Y
`ifdef USE_POWER_PINS
  , VDD, VSS, VMID
`endif
);
  input A;   // swings VMID..VDD: 0 at VMID, 1 at VDD
  output Y;  // full swing VSS..VDD
  assign Y = A;
`ifdef USE_POWER_PINS
  inout VDD, VSS, VMID;
`endif
endmodule
`endcelldefine
