// ls_lo2full: level shifter, VSS-VMID input to full swing (non-inverting)
// Functional model (a source file, from the cell's function). Power pins exist under USE_POWER_PINS.
`timescale 1ns/1ps
`celldefine
module ls_lo2full (A, Y
`ifdef USE_POWER_PINS
  , VDD, VSS, VMID
`endif
);
  input A;   // swings VSS..VMID: 0 at VSS, 1 at VMID
  output Y;  // full swing VSS..VDD
  assign Y = A;
`ifdef USE_POWER_PINS
  inout VDD, VSS, VMID;
`endif
endmodule
`endcelldefine
