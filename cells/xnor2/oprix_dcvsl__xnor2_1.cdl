*==============================================================================
* oprix_dcvsl__xnor2_1.cdl : dual-rail XNOR2, Y = !(A ^ B)
*==============================================================================

.SUBCKT oprix_dcvsl__xnor2_1 A A_N B B_N VGND VNB VPB VPWR Y Y_N
*.PININFO A:I A_N:I B:I B_N:I VGND:I VNB:I VPB:I VPWR:I Y:O Y_N:O

* differential tree, A and A_N at the foot shared by both networks
* fn low for A & B or A_N & B_N, cn low for A & B_N or A_N & B
XNB fn B m1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNBN fn B_N m2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNBN2 cn B_N m1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB2 cn B m2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA m1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNAN m2 A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* cross-coupled pull-ups
XPF fn cn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPC cn fn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* output inverters
XNX Y fn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPX Y fn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15 m=2
XNXN Y_N cn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPXN Y_N cn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15 m=2
.ENDS
