*==============================================================================
* setting_without_value.cdl : an nMOS width written without its equals sign
*==============================================================================

.SUBCKT setting_without_value A VGND VNB Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w 0.42 l=0.15
.ENDS
