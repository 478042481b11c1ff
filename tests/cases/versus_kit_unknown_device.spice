* Every cell of the kit comparison, each holding a subcircuit that nothing defines
.subckt oprix_dcvsl__and2_1 A A_N B B_N VGND VNB VPB VPWR X X_N
X0 X VGND nokit_device
.ends
.subckt oprix_dcvsl__ao21_1 A1 A1_N A2 A2_N B1 B1_N VGND VNB VPB VPWR X X_N
X0 X VGND nokit_device
.ends
.subckt oprix_dcvsl__xnor2_1 A A_N B B_N VGND VNB VPB VPWR Y Y_N
X0 Y VGND nokit_device
.ends
.subckt oprix_dcvsl__d2s_1 A A_N VGND VNB VPB VPWR X
X0 X VGND nokit_device
.ends
.subckt sky130_fd_sc_hd__and2_1 A B VGND VNB VPB VPWR X
X0 X VGND nokit_device
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y VGND nokit_device
.ends
.subckt sky130_fd_sc_hd__a21o_1 A1 A2 B1 VGND VNB VPB VPWR X
X0 X VGND nokit_device
.ends
.subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
X0 Y VGND nokit_device
.ends
.subckt sky130_fd_sc_hd__xnor2_1 A B VGND VNB VPB VPWR Y
X0 Y VGND nokit_device
.ends
.subckt sky130_fd_sc_hd__xor2_1 A B VGND VNB VPB VPWR X
X0 X VGND nokit_device
.ends
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 X VGND nokit_device
.ends
