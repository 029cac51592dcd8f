* netlist of another cell
* =============================================================================
* other_cell.spice    subcircuit named si_clkbuf_2
* =============================================================================
.subckt si_clkbuf_2 A VGND VNB VPB VPWR X
rrail VPWR VGND 1.8G
.ends
