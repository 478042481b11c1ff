*==============================================================================
* garbled_device.cdl : an nMOS that lacks its source terminal
*==============================================================================

.SUBCKT garbled_device A VGND VNB Y
XN Y A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
