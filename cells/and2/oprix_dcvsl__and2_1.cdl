*==============================================================================
* oprix_dcvsl__and2_1.cdl : dual-rail AND2, X = A & B
*==============================================================================

.SUBCKT oprix_dcvsl__and2_1 A A_N B B_N VGND VNB VPB VPWR X X_N
*.PININFO A:I A_N:I B:I B_N:I VGND:I VNB:I VPB:I VPWR:I X:O X_N:O

* function network, fn low for A & B
XNA fn A mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* complement network, cn low for !A | !B
XNAN cn A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNBN cn B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* cross-coupled pull-ups
XPF fn cn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPC cn fn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* output inverters
XNX X fn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPX X fn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15 m=2
XNXN X_N cn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPXN X_N cn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15 m=2
.ENDS
