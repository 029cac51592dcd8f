* si_dlxtp_1 port order of the extracted netlist
* =============================================================================
* si_dlxtp_1.spice    latch ports for deck text, not simulated
* =============================================================================
.subckt si_dlxtp_1 D GATE VGND VNB VPB VPWR Q
rrail VPWR VGND 1.8G
.ends
