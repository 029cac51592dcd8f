* si_clkbuf_4 with a repeated port
* =============================================================================
* repeated_port.spice    clock buffer that lists VPWR twice
* =============================================================================
.subckt si_clkbuf_4 A VGND VNB VPB VPWR VPWR X
.ends
