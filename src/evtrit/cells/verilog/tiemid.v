// tiemid: tie to VMID (ternary 0)
// Functional model (a source file, from the cell's function). Power pins exist under USE_POWER_PINS.
`timescale 1ns/1ps
`celldefine
module tiemid (Y
`ifdef USE_POWER_PINS
  , VDD, VSS, VMID
`endif
);
  output [1:0] Y;  // ternary, 2-bit ABI: 11 = T, 00 = 0, 01 = +1, 10 = invalid
  assign Y = 2'b00;
`ifdef USE_POWER_PINS
  inout VDD, VSS, VMID;
`endif
endmodule
`endcelldefine
