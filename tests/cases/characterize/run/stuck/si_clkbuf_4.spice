* si_clkbuf_4 stand-in whose output stays low
* =============================================================================
* si_clkbuf_4.spice    buffer stand-in that does not reach state A
* =============================================================================
.subckt si_clkbuf_4 A VGND VNB VPB VPWR X
rrail VPWR VGND 1.8G
bx    X VGND v = 0
.ends
