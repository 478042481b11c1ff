//==============================================================================
// oprix_dcvsl__xnor2_1.v : dual-rail model, written by char/verilog.py
//==============================================================================

`timescale 1ns / 1ps

`celldefine
module oprix_dcvsl__xnor2_1 (A, A_N, B, B_N, Y, Y_N
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
  input  A, A_N, B, B_N;
  output Y, Y_N;
`ifdef USE_POWER_PINS
  inout  VGND, VNB, VPB, VPWR;
`endif

  assign Y = ~(A ^ B) & ~(A_N ^ B_N);
  assign Y_N = (A_N ^ B_N) & (A ^ B);

  specify
    (A => Y) = (0.1565, 0.5001);
    (A_N => Y) = (0.1565, 0.5001);
    (B => Y) = (0.1135, 0.3286);
    (B_N => Y) = (0.1135, 0.3286);
    (A => Y_N) = (0.1566, 0.5034);
    (A_N => Y_N) = (0.1566, 0.5034);
    (B => Y_N) = (0.1132, 0.3317);
    (B_N => Y_N) = (0.1132, 0.3317);
  endspecify
endmodule
`endcelldefine
