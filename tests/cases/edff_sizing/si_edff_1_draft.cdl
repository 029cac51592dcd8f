* =============================================================================
* si_edff_1_draft.cdl    first draft of si_edff_1, a fixed test netlist
* =============================================================================
.subckt si_edff_1 CLK D VGND VNB VPB VPWR ERR Q
* local CLK buffer
MP_I1 cn CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
MN_I1 cn CLK VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
MP_I2 cp cn VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
MN_I2 cp cn VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
* input inverter, shared by master and shadow
MP_I3 db D VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
MN_I3 db D VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
* master latch, open while CLK is low
MN_T1 db cn m VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
MP_T1 db cp m VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
MP_I4 mb m VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
MN_I4 mb m VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
MP_M1 mp mb VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
MP_M2 m cn mp VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
MN_M2 m cp mn VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
MN_M1 mn mb VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
* slave latch, open while CLK is high
MN_T3 mb cp s VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
MP_T3 mb cn s VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 m=1
MP_I6 sb s VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
MN_I6 sb s VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
MP_S1 sp sb VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
MP_S2 s cp sp VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
MN_S2 s cn sn VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
MN_S1 sn sb VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
* Q: first stage of one size, then the output stage
MP_F qb s VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
MN_F qb s VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
MP_O Q qb VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.12 nf=1 m=1
MN_O Q qb VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.52 nf=1 m=1
* pulse generator: delay chain, NAND of cp and d3, inverter
MP_D1 d1 cp VPWR VPB sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 m=1
MN_D1 d1 cp VGND VNB sky130_fd_pr__nfet_01v8 L=0.35 W=0.42 nf=1 m=1
MP_D2 d2 d1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 m=1
MN_D2 d2 d1 VGND VNB sky130_fd_pr__nfet_01v8 L=0.35 W=0.42 nf=1 m=1
MP_D3 d3 d2 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 m=1
MN_D3 d3 d2 VGND VNB sky130_fd_pr__nfet_01v8 L=0.35 W=0.42 nf=1 m=1
MP_NA pb cp VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
MP_NB pb d3 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
MN_NA pb cp na VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
MN_NB na d3 VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
MP_IP p pb VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
MN_IP p pb VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
* shadow latch, open while p is high
MN_TS db p h VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
MP_TS db pb h VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
MP_H hb h VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
MN_H hb h VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
MP_H1 hp hb VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
MP_H2 h p hp VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
MN_H2 h pb hn VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
MN_H1 hn hb VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
* XOR of slave and shadow as a mux of h and hb steered by s
MN_XA h s x VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
MP_XA h sb x VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
MN_XB hb sb x VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
MP_XB hb s x VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
* ERR held low while pb is low: NAND of pb and x, then the output inverter
MN_EX eb x ea VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
MN_EP ea pb VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
MP_EX eb x VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
MP_EP eb pb VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
MP_EO ERR eb VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
MN_EO ERR eb VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
