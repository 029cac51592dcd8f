* =============================================================================
* cross_check_resistor.cdl    si_edff_1 holding a resistor
* =============================================================================
.subckt si_edff_1 CLK D VGND VNB VPB VPWR ERR Q
MP_I1 cn CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
R1 cn Q 1k
.ends
