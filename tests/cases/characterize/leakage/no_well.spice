* si_clkbuf_4 without a VPB port
* =============================================================================
* no_well.spice    buffer stand-in missing the n-well port
* =============================================================================
.subckt si_clkbuf_4 A VGND VNB VPWR X
rrail VPWR VGND 1.8G
.ends
