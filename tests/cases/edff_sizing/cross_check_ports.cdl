* =============================================================================
* cross_check_ports.cdl    si_edff_1 with ERR and Q swapped
* =============================================================================
.subckt si_edff_1 CLK D VGND VNB VPB VPWR Q ERR
MP_I1 cn CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
MN_I1 cn CLK VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
