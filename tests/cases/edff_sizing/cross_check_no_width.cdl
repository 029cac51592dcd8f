* =============================================================================
* cross_check_no_width.cdl    si_edff_1 with a device without W
* =============================================================================
.subckt si_edff_1 CLK D VGND VNB VPB VPWR ERR Q
MP_I1 cn CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 nf=1 m=1
.ends
