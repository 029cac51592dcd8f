* si_dlxtp_1 port order of the extracted netlist
* =============================================================================
* si_dlxtp_1.spice    latch ports for runs of stand-in groups
* =============================================================================
.subckt si_dlxtp_1 D GATE VGND VNB VPB VPWR Q
rrail VPWR VGND 1.8G
.ends
