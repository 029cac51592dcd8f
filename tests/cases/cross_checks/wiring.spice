* si_clkbuf_4 wiring of binary-weighted values
* =============================================================================
* wiring.spice    one wiring capacitance per node pair, no devices
* =============================================================================
.subckt si_clkbuf_4 A VGND VNB VPB VPWR X
Cw0 X VGND 1e-15
Cw1 X VPWR 2e-15
Cw2 n1 VGND 4e-15
Cw3 n1 VPWR 8e-15
Cw4 X n1 1.6e-14
Cw5 A n1 3.2e-14
Cw6 A X 6.4e-14
Cw7 A VGND 1.28e-13
.ends si_clkbuf_4
