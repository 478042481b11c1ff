//==============================================================================
// oprix_dcvsl__ao21_1.v : dual-rail model, written by char/verilog.py
//==============================================================================

`timescale 1ns / 1ps

`celldefine
module oprix_dcvsl__ao21_1 (A1, A1_N, A2, A2_N, B1, B1_N, X, X_N
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
  input  A1, A1_N, A2, A2_N, B1, B1_N;
  output X, X_N;
`ifdef USE_POWER_PINS
  inout  VGND, VNB, VPB, VPWR;
`endif

  assign X = ((A1 & A2) | B1) & ~((A1_N | A2_N) & B1_N);
  assign X_N = ((A1_N | A2_N) & B1_N) & ~((A1 & A2) | B1);

  specify
    (A1 => X) = (0.1470, 0.4096);
    (A1_N => X) = (0.1470, 0.4096);
    (A2 => X) = (0.1533, 0.4297);
    (A2_N => X) = (0.1533, 0.4297);
    (B1 => X) = (0.1390, 0.4333);
    (B1_N => X) = (0.1390, 0.4333);
    (A1 => X_N) = (0.1436, 0.4029);
    (A1_N => X_N) = (0.1436, 0.4029);
    (A2 => X_N) = (0.1383, 0.4082);
    (A2_N => X_N) = (0.1383, 0.4082);
    (B1 => X_N) = (0.1505, 0.4394);
    (B1_N => X_N) = (0.1505, 0.4394);
  endspecify
endmodule
`endcelldefine
