* wiring.spice    extracted netlist stand-in with wiring capacitors
.subckt si_edff_1 CLK D VGND VNB VPB VPWR ERR Q
X0 Q s VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
Cw0 s VGND 1.0e-15
Cw1 cp s 0.5e-15
Cw2 VNB cp 2.0e-15
Cw3 Q VPWR 0.25e-15
.ends
