//==============================================================================
// oprix_dcvsl__and2_1.v : dual-rail model, written by char/verilog.py
//==============================================================================

`timescale 1ns / 1ps

`celldefine
module oprix_dcvsl__and2_1 (A, A_N, B, B_N, X, X_N
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
  input  A, A_N, B, B_N;
  output X, X_N;
`ifdef USE_POWER_PINS
  inout  VGND, VNB, VPB, VPWR;
`endif

  assign X = (A & B) & ~(A_N | B_N);
  assign X_N = (A_N | B_N) & ~(A & B);

  specify
    (A => X) = (0.1339, 0.3518);
    (A_N => X) = (0.1339, 0.3518);
    (B => X) = (0.1442, 0.3868);
    (B_N => X) = (0.1442, 0.3868);
    (A => X_N) = (0.1403, 0.3732);
    (A_N => X_N) = (0.1403, 0.3732);
    (B => X_N) = (0.1358, 0.3812);
    (B_N => X_N) = (0.1358, 0.3812);
  endspecify
endmodule
`endcelldefine
