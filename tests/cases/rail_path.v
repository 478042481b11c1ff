//==============================================================================
// rail_path.v : dual-rail, d2s and kit stages in one path
//==============================================================================

// ra/Q -> and2 g1 (B from rb) -> d2s g2 -> kit buf_1 g3 -> ry/D
module rail_path (CLK, Y);
 input CLK;
 output Y;
 wire a, a_n, b, b_n, g, g_n, s, t;
 sky130_fd_sc_hd__dfxbp_1 ra (.D(t), .Q(a), .Q_N(a_n), .CLK(CLK));
 sky130_fd_sc_hd__dfxbp_1 rb (.D(t), .Q(b), .Q_N(b_n), .CLK(CLK));
 oprix_dcvsl__and2_1 g1 (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .X(g), .X_N(g_n));
 oprix_dcvsl__d2s_1 g2 (.A(g), .A_N(g_n), .X(s));
 sky130_fd_sc_hd__buf_1 g3 (.A(s), .X(t));
 sky130_fd_sc_hd__dfxtp_1 ry (.D(t), .Q(Y), .CLK(CLK));
endmodule
