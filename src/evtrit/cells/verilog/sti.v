// sti: standard ternary inverter, 20T baseline.
// Functional model (a source file, from the cell's function). Ternary pins use the 2-bit ABI:
// 2'b11 = T, 2'b00 = 0, 2'b01 = +1, 2'b10 = invalid (propagates as invalid).
`timescale 1ns/1ps
`celldefine
module sti (A, Y
`ifdef USE_POWER_PINS
  , VDD, VSS, VMID
`endif
);
  input  [1:0] A;
  output [1:0] Y;
`ifdef USE_POWER_PINS
  inout VDD, VSS, VMID;
`endif
  // T -> +1, 0 -> 0, +1 -> T; invalid or unknown -> invalid
  assign Y = (A === 2'b11) ? 2'b01 :
             (A === 2'b00) ? 2'b00 :
             (A === 2'b01) ? 2'b11 : 2'b10;
endmodule
`endcelldefine
