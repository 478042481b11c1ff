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
    (A => Y) = (0.1581, 0.5031);
    (A_N => Y) = (0.1581, 0.5031);
    (B => Y) = (0.1120, 0.3177);
    (B_N => Y) = (0.1120, 0.3177);
    (A => Y_N) = (0.1583, 0.5061);
    (A_N => Y_N) = (0.1583, 0.5061);
    (B => Y_N) = (0.1120, 0.3210);
    (B_N => Y_N) = (0.1120, 0.3210);
  endspecify
endmodule
`endcelldefine
