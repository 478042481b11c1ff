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
    (A => Y) = (0.1582, 0.5031);
    (A_N => Y) = (0.1582, 0.5031);
    (B => Y) = (0.1122, 0.3178);
    (B_N => Y) = (0.1122, 0.3178);
    (A => Y_N) = (0.1584, 0.5061);
    (A_N => Y_N) = (0.1584, 0.5061);
    (B => Y_N) = (0.1121, 0.3211);
    (B_N => Y_N) = (0.1121, 0.3211);
  endspecify
endmodule
`endcelldefine
