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
    (A1 => X) = (0.1429, 0.3773);
    (A1_N => X) = (0.1429, 0.3773);
    (A2 => X) = (0.1503, 0.3955);
    (A2_N => X) = (0.1503, 0.3955);
    (B1 => X) = (0.1387, 0.3985);
    (B1_N => X) = (0.1387, 0.3985);
    (A1 => X_N) = (0.1443, 0.3740);
    (A1_N => X_N) = (0.1443, 0.3740);
    (A2 => X_N) = (0.1373, 0.3814);
    (A2_N => X_N) = (0.1373, 0.3814);
    (B1 => X_N) = (0.1474, 0.4265);
    (B1_N => X_N) = (0.1474, 0.4265);
  endspecify
endmodule
`endcelldefine
