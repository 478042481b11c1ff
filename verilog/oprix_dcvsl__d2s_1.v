//==============================================================================
// oprix_dcvsl__d2s_1.v : dual-rail model, written by char/verilog.py
//==============================================================================

`timescale 1ns / 1ps

`celldefine
module oprix_dcvsl__d2s_1 (A, A_N, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
  input  A, A_N;
  output X;
`ifdef USE_POWER_PINS
  inout  VGND, VNB, VPB, VPWR;
`endif

  assign X = A & ~A_N;

  specify
    (A => X) = (0.0796, 0.1982);
    (A_N => X) = (0.0796, 0.1982);
  endspecify
endmodule
`endcelldefine
