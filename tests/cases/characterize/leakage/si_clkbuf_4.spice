* si_clkbuf_4 stand-in with known supply currents
* =============================================================================
* si_clkbuf_4.spice    buffer stand-in, 1.8 Gohm rail and 3.6 Gohm well
* =============================================================================
* X follows A. The supply draws v/1.8G through VPWR and v/3.6G through VPB,
* 1.5 nA (2.7 nW) at 1.80 V and 1.333 nA (2.133 nW) at 1.60 V.
.subckt si_clkbuf_4 A VGND VNB VPB VPWR X
rrail VPWR VGND 1.8G
rwell VPB VNB 3.6G
bx    X VGND v = v(A,VGND)
.ends
