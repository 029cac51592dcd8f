* =============================================================================
* no_ends.spice    nocell_1 cut off before its .ends
* =============================================================================
.subckt nocell_1 A VGND VPWR Y
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
