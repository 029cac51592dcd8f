* stand-in of an extraction with a port that the bench does not drive
.subckt sky130_fd_sc_hs__dfxtp_1 CLK D SCE VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
.ends
