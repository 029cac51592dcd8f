* si_clkbuf_4 without its inner node
* =============================================================================
* no_inner_node.spice    wiring of the ports only
* =============================================================================
.subckt si_clkbuf_4 A VGND VNB VPB VPWR X
Cw0 A X 1e-16
Cw1 X VGND 1e-15
.ends si_clkbuf_4
