* other cell only
* =============================================================================
* no_subckt.spice    netlist without a subcircuit of the clock buffer
* =============================================================================
.subckt si_clkbuf_2 A VGND VNB VPB VPWR X
.ends
