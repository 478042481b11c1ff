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
    (A => Y) = (0.1532, 0.3944);
    (A_N => Y) = (0.1532, 0.3944);
    (B => Y) = (0.1632, 0.4465);
    (B_N => Y) = (0.1632, 0.4465);
    (A => Y_N) = (0.1416, 0.4099);
    (A_N => Y_N) = (0.1416, 0.4099);
    (B => Y_N) = (0.1516, 0.4196);
    (B_N => Y_N) = (0.1516, 0.4196);
  endspecify
endmodule
`endcelldefine
