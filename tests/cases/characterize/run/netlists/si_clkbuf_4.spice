* si_clkbuf_4 port order of the extracted netlist
* =============================================================================
* si_clkbuf_4.spice    buffer ports for runs of stand-in groups
* =============================================================================
.subckt si_clkbuf_4 A VGND VNB VPB VPWR X
rrail VPWR VGND 1.8G
.ends
