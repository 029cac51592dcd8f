* si_clkbuf_4 with a renamed well port
* =============================================================================
* other_ports.spice    clock buffer whose VPB port is named VDD
* =============================================================================
.subckt si_clkbuf_4 A VGND VNB VDD VPWR X
.ends
