* si_dlxtp_1 ports only
* =============================================================================
* si_dlxtp_1.spice    port order of the extracted latch
* =============================================================================
.subckt si_dlxtp_1 D GATE VGND VNB VPB VPWR Q
.ends
