* si_clkbuf_4 ports on two lines
* =============================================================================
* continued_ports.spice    clock buffer ports continued with a plus line
* =============================================================================
.subckt si_clkbuf_4 A VGND VNB
+ VPB VPWR X
.ends
