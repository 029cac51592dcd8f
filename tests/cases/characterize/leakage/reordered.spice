* si_clkbuf_4 ports in another order
* =============================================================================
* reordered.spice    buffer stand-in with output and supplies first
* =============================================================================
.subckt si_clkbuf_4 X VPWR VPB VNB VGND A
rrail VPWR VGND 1.8G
bx    X VGND v = v(A,VGND)
.ends
