// tclamp0: ternary clamp-to-0 isolation: Y = A while EN = 0; Y held at 0 (VMID) while EN = 1.
// Functional model (a source file, from the cell's function). Ternary pins use the 2-bit ABI:
// 2'b11 = T, 2'b00 = 0, 2'b01 = +1, 2'b10 = invalid (propagates as invalid).
`timescale 1ns/1ps
`celldefine
module tclamp0 (A, EN, Y
`ifdef USE_POWER_PINS
  , VDD, VSS, VMID
`endif
);
  input  [1:0] A;
  input        EN;
  output [1:0] Y;
`ifdef USE_POWER_PINS
  inout VDD, VSS, VMID;
`endif
  assign Y = (EN === 1'b1) ? 2'b00 :
             (EN === 1'b0) ? ((A === 2'b11 || A === 2'b00 || A === 2'b01) ? A : 2'b10) : 2'b10;
endmodule
`endcelldefine
