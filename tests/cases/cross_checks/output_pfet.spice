* si_clkbuf_4 output pull-up alone
* =============================================================================
* output_pfet.spice    one 1 um output pfet and a token input capacitance
* =============================================================================
.subckt si_clkbuf_4 A VGND VNB VPB VPWR X
X0 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 A VGND 1e-18
.ends si_clkbuf_4
