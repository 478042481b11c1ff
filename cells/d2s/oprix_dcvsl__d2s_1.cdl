*==============================================================================
* oprix_dcvsl__d2s_1.cdl : dual-rail to single-rail converter, X = A
*==============================================================================

.SUBCKT oprix_dcvsl__d2s_1 A A_N VGND VNB VPB VPWR X
*.PININFO A:I A_N:I VGND:I VNB:I VPB:I VPWR:I X:O

* input pair
XNA fn A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNAN cn A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* cross-coupled pull-ups
XPF fn cn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.495 l=0.15
XPC cn fn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.495 l=0.15

* output inverter
XNX X fn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPX X fn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15 m=2
.ENDS
