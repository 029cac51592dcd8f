* =============================================================================
* ordered.spice    Magic-style netlist of nocell_1, ports over two lines
* =============================================================================
.subckt nocell_1 VGND Y
+ A VPWR
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
C0 A Y 0.1f
.ends
