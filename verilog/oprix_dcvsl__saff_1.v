//==============================================================================
// oprix_dcvsl__saff_1.v : flip-flop model, written by char/verilog.py
//==============================================================================

`timescale 1ns / 1ps

`celldefine
module oprix_dcvsl__saff_1 (CLK, D, Q, Q_N
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
  input  CLK, D;
  output Q, Q_N;
`ifdef USE_POWER_PINS
  inout  VGND, VNB, VPB, VPWR;
`endif

  reg stored;
  reg notifier;

  initial stored = 1'b0;

  always @(posedge CLK) stored <= D;
  always @(notifier) stored <= 1'bx;

  assign Q = stored;
  assign Q_N = ~stored;

  specify
    (posedge CLK => (Q +: D)) = (0.2039, 0.3204);
    (posedge CLK => (Q_N -: D)) = (0.2176, 0.3012);
    $setup(D, posedge CLK, 0.0352, notifier);
    $hold(posedge CLK, D, 0.1421, notifier);
  endspecify
endmodule
`endcelldefine
