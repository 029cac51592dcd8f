v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* si_dlxtp_1.sch    positive transmission-gate latch, drive 1
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {I3} 150 -390 0 0 0.4 0.4 {}
T {T1} 390 -410 0 0 0.4 0.4 {}
T {I4} 750 -390 0 0 0.4 0.4 {}
T {I5} 750 50 0 0 0.4 0.4 {}
T {T2} 990 30 0 0 0.4 0.4 {}
T {I1} 150 490 0 0 0.4 0.4 {}
T {I2} 450 490 0 0 0.4 0.4 {}
N 220 -250 220 -220 {}
N 220 -220 220 -190 {}
N 180 -280 180 -220 {}
N 180 -220 180 -160 {}
N 140 -220 180 -220 {}
N 220 -340 220 -310 {}
N 220 -130 220 -100 {}
N 220 -280 320 -280 {}
N 220 -160 320 -160 {}
N 220 -220 340 -220 {}
N 340 -220 450 -220 {}
N 450 -220 470 -220 {}
N 450 -220 450 -60 {}
N 450 -60 470 -60 {}
N 530 -220 550 -220 {}
N 550 -220 550 -60 {}
N 530 -60 550 -60 {}
N 500 -180 500 -160 {}
N 500 -120 500 -100 {}
N 500 -360 500 -220 {}
N 500 -60 500 80 {}
N 550 -220 640 -220 {}
N 640 -220 740 -220 {}
N 820 -250 820 -220 {}
N 820 -220 820 -190 {}
N 780 -280 780 -220 {}
N 780 -220 780 -160 {}
N 740 -220 780 -220 {}
N 820 -340 820 -310 {}
N 820 -130 820 -100 {}
N 820 -280 920 -280 {}
N 820 -160 920 -160 {}
N 820 -220 1000 -220 {}
N 820 190 820 220 {}
N 820 220 820 250 {}
N 780 160 780 220 {}
N 780 220 780 280 {}
N 740 220 780 220 {}
N 820 100 820 130 {}
N 820 310 820 340 {}
N 820 160 920 160 {}
N 820 280 920 280 {}
N 820 220 960 220 {}
N 960 220 1050 220 {}
N 1050 220 1070 220 {}
N 1050 220 1050 380 {}
N 1050 380 1070 380 {}
N 1130 220 1150 220 {}
N 1150 220 1150 380 {}
N 1130 380 1150 380 {}
N 1100 260 1100 280 {}
N 1100 320 1100 340 {}
N 1100 80 1100 220 {}
N 1100 380 1100 520 {}
N 1150 220 1220 220 {}
N 220 630 220 660 {}
N 220 660 220 690 {}
N 180 600 180 660 {}
N 180 660 180 720 {}
N 140 660 180 660 {}
N 220 540 220 570 {}
N 220 750 220 780 {}
N 220 600 320 600 {}
N 220 720 320 720 {}
N 220 660 340 660 {}
N 340 660 440 660 {}
N 520 630 520 660 {}
N 520 660 520 690 {}
N 480 600 480 660 {}
N 480 660 480 720 {}
N 440 660 480 660 {}
N 520 540 520 570 {}
N 520 750 520 780 {}
N 520 600 620 600 {}
N 520 720 620 720 {}
N 520 660 640 660 {}
C {devices/iopin.sym} -120 -380 0 0 {name=p1 lab=VPWR}
C {devices/iopin.sym} -120 -340 0 0 {name=p2 lab=VPB}
C {devices/iopin.sym} -120 -300 0 0 {name=p3 lab=VNB}
C {devices/iopin.sym} -120 -260 0 0 {name=p4 lab=VGND}
C {devices/ipin.sym} 140 -220 0 0 {name=p5 lab=D}
C {sky130_fd_pr/pfet_01v8.sym} 200 -280 0 0 {name=MP_I3
L=0.15
W=1.12
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 -160 0 0 {name=MN_I3
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -340 0 0 {name=l6 lab=VPWR}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l7 lab=VGND}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l8 lab=VPB}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l9 lab=VNB}
C {devices/lab_wire.sym} 340 -220 0 0 {name=l10 lab=db}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 3 0 {name=MN_T1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 500 -80 1 0 {name=MP_T1
L=0.15
W=0.72
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -160 0 0 {name=l11 lab=gp}
C {devices/lab_pin.sym} 500 -120 0 0 {name=l12 lab=gn}
C {devices/lab_pin.sym} 500 -360 0 0 {name=l13 lab=VNB}
C {devices/lab_pin.sym} 500 80 0 0 {name=l14 lab=VPB}
C {devices/lab_wire.sym} 640 -220 0 0 {name=l15 lab=x}
C {sky130_fd_pr/pfet_01v8.sym} 800 -280 0 0 {name=MP_I4
L=0.15
W=1.12
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 -160 0 0 {name=MN_I4
L=0.15
W=0.48
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -340 0 0 {name=l16 lab=VPWR}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l17 lab=VGND}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l18 lab=VPB}
C {devices/lab_pin.sym} 920 -160 0 1 {name=l19 lab=VNB}
C {devices/opin.sym} 1000 -220 0 0 {name=p20 lab=Q}
C {devices/lab_pin.sym} 740 220 0 0 {name=l21 lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 800 160 0 0 {name=MP_I5
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 280 0 0 {name=MN_I5
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 100 0 0 {name=l22 lab=VPWR}
C {devices/lab_pin.sym} 820 340 0 0 {name=l23 lab=VGND}
C {devices/lab_pin.sym} 920 160 0 1 {name=l24 lab=VPB}
C {devices/lab_pin.sym} 920 280 0 1 {name=l25 lab=VNB}
C {devices/lab_wire.sym} 960 220 0 0 {name=l26 lab=fb}
C {sky130_fd_pr/nfet_01v8.sym} 1100 240 3 0 {name=MN_T2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1100 360 1 0 {name=MP_T2
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 280 0 0 {name=l27 lab=gn}
C {devices/lab_pin.sym} 1100 320 0 0 {name=l28 lab=gp}
C {devices/lab_pin.sym} 1100 80 0 0 {name=l29 lab=VNB}
C {devices/lab_pin.sym} 1100 520 0 0 {name=l30 lab=VPB}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l31 lab=x}
C {devices/ipin.sym} 140 660 0 0 {name=p32 lab=GATE}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MP_I1
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=MN_I1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 540 0 0 {name=l33 lab=VPWR}
C {devices/lab_pin.sym} 220 780 0 0 {name=l34 lab=VGND}
C {devices/lab_pin.sym} 320 600 0 1 {name=l35 lab=VPB}
C {devices/lab_pin.sym} 320 720 0 1 {name=l36 lab=VNB}
C {devices/lab_wire.sym} 340 660 0 0 {name=l37 lab=gn}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MP_I2
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 720 0 0 {name=MN_I2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 540 0 0 {name=l38 lab=VPWR}
C {devices/lab_pin.sym} 520 780 0 0 {name=l39 lab=VGND}
C {devices/lab_pin.sym} 620 600 0 1 {name=l40 lab=VPB}
C {devices/lab_pin.sym} 620 720 0 1 {name=l41 lab=VNB}
C {devices/lab_pin.sym} 640 660 0 1 {name=l42 lab=gp}
