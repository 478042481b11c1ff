*==============================================================================
* no_width.cdl : an nMOS given a length but no width
*==============================================================================

.SUBCKT no_width A VGND VNB Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15
.ENDS
