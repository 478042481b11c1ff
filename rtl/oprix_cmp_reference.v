//==============================================================================
// oprix_cmp_reference.v : behavioural comparator for synthesis
//==============================================================================

`timescale 1ns / 1ps
`default_nettype none

module oprix_cmp16_reference (CLK, A, B, TC, OUT, GT);
  input             CLK;
  input      [15:0] A;
  input      [15:0] B;
  input             TC;
  output reg [1:0]  OUT;
  output reg        GT;

  reg  [15:0] a;
  reg  [15:0] b;
  reg         tc;

  // Flipping both sign bits maps two's complement order onto unsigned order
  wire [15:0] flip = {tc, 15'b0};
  wire [15:0] x    = a ^ flip;
  wire [15:0] y    = b ^ flip;

  always @(posedge CLK) begin
    a   <= A;
    b   <= B;
    tc  <= TC;
    OUT <= {x == y, x < y};
    GT  <= x > y;
  end
endmodule

`default_nettype wire
