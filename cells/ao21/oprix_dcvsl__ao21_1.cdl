*==============================================================================
* oprix_dcvsl__ao21_1.cdl : dual-rail AO21, X = (A1 & A2) | B1
*==============================================================================

.SUBCKT oprix_dcvsl__ao21_1 A1 A1_N A2 A2_N B1 B1_N VGND VNB VPB VPWR X X_N
*.PININFO A1:I A1_N:I A2:I A2_N:I B1:I B1_N:I VGND:I VNB:I VPB:I VPWR:I X:O X_N:O

* function network, fn low for (A1 & A2) | B1
XNA2 mid A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA1 fn A1 mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB1 fn B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* complement network, cn low for (!A1 | !A2) & !B1
XNA1N cn A1_N k VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA2N cn A2_N k VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB1N k B1_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* cross-coupled pull-ups
XPF fn cn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPC cn fn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* output inverters
XNX X fn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPX X fn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15 m=2
XNXN X_N cn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPXN X_N cn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15 m=2
.ENDS
