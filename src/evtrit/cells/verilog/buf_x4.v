// buf_x4: binary buffer, x4 drive
// Functional model (a source file, from the cell's function). Power pins exist under USE_POWER_PINS.
`timescale 1ns/1ps
`celldefine
module buf_x4 (A, Y
`ifdef USE_POWER_PINS
  , VDD, VSS, VMID
`endif
);
  input A;
  output Y;
  assign Y = A;
`ifdef USE_POWER_PINS
  inout VDD, VSS, VMID;
`endif
endmodule
`endcelldefine
