//==============================================================================
// saff_launch.v : saff_1 launch behind input and clock buffers
//==============================================================================

// ra/Q -> and2 g1 (B from rb) -> ry/D
module saff_launch (CLK, DIN, Y);
 input CLK;
 input DIN;
 output Y;
 wire clk_leaf, d, a, a_n, b, b_n, g, g_n;
 sky130_fd_sc_hd__clkbuf_1 ck (.A(CLK), .X(clk_leaf));
 sky130_fd_sc_hd__buf_1 in1 (.A(DIN), .X(d));
 oprix_dcvsl__saff_1 ra (.CLK(clk_leaf), .D(d), .Q(a), .Q_N(a_n));
 sky130_fd_sc_hd__dfxbp_1 rb (.CLK(clk_leaf), .D(g), .Q(b), .Q_N(b_n));
 oprix_dcvsl__and2_1 g1 (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .X(g), .X_N(g_n));
 sky130_fd_sc_hd__dfxtp_1 ry (.CLK(clk_leaf), .D(g), .Q(Y));
endmodule
