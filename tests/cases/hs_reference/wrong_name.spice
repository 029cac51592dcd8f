* =============================================================================
* wrong_name.spice    netlist of another cell than nocell_1
* =============================================================================
.subckt othercell_1 A VGND VPWR Y
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
