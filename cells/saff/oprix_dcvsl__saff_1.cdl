*==============================================================================
* oprix_dcvsl__saff_1.cdl : sense-amplifier flip-flop, Q = D at CLK rise
*==============================================================================

.SUBCKT oprix_dcvsl__saff_1 CLK D VGND VNB VPB VPWR Q Q_N
*.PININFO CLK:I D:I VGND:I VNB:I VPB:I VPWR:I Q:O Q_N:O

* data complement
XND dn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPD dn D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15

* sense stage, sn falls for D = 1 and rn for D = 0 while CLK is high
XNT tail CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
XNI left D tail VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNIN right dn tail VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNS sn rn left VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNR rn sn right VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPS sn rn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPR rn sn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPCS sn CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPCR rn CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* always on, keeps a static path to the low node while CLK is high; two in series,
* because one as strong as the cross-coupled nfets let mismatch decide the sense
XNK1 left VPWR keep VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNK2 keep VPWR right VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* output latch, Q = !(sn & Q_N) and Q_N = !(rn & Q)
XPQS Q sn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 m=2
XPQF Q Q_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNQS Q sn qs VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNQF qs Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPNR Q_N rn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 m=2
XPNF Q_N Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNNR Q_N rn qr VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNNF qr Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS
