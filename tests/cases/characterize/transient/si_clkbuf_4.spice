* si_clkbuf_4 ports only
* =============================================================================
* si_clkbuf_4.spice    port order of the extracted clock buffer
* =============================================================================
.subckt si_clkbuf_4 A VGND VNB VPB VPWR X
.ends
