* si_clkbuf_4 stand-in whose output never moves
* =============================================================================
* si_clkbuf_4_stuck.spice    buffer with X held at ground
* =============================================================================
.subckt si_clkbuf_4 A VGND VNB VPB VPWR X
rin A VGND 1meg
rhold X VGND 1k
.ends
