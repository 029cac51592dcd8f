v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* si_clkbuf_4.sch    two-stage clock buffer, drive 4
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {I1} 150 -390 0 0 0.4 0.4 {}
T {I2} 450 -390 0 0 0.4 0.4 {}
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
N 340 -220 440 -220 {}
N 520 -250 520 -220 {}
N 520 -220 520 -190 {}
N 480 -280 480 -220 {}
N 480 -220 480 -160 {}
N 440 -220 480 -220 {}
N 520 -340 520 -310 {}
N 520 -130 520 -100 {}
N 520 -280 620 -280 {}
N 520 -160 620 -160 {}
N 520 -220 700 -220 {}
C {devices/iopin.sym} -120 -380 0 0 {name=p1 lab=VPWR}
C {devices/iopin.sym} -120 -340 0 0 {name=p2 lab=VPB}
C {devices/iopin.sym} -120 -300 0 0 {name=p3 lab=VNB}
C {devices/iopin.sym} -120 -260 0 0 {name=p4 lab=VGND}
C {devices/ipin.sym} 140 -220 0 0 {name=p5 lab=A}
C {sky130_fd_pr/pfet_01v8.sym} 200 -280 0 0 {name=MP_I1
L=0.15
W=1.12
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 -160 0 0 {name=MN_I1
L=0.15
W=0.44
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -340 0 0 {name=l6 lab=VPWR}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l7 lab=VGND}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l8 lab=VPB}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l9 lab=VNB}
C {devices/lab_wire.sym} 340 -220 0 0 {name=l10 lab=n1}
C {sky130_fd_pr/pfet_01v8.sym} 500 -280 0 0 {name=MP_I2
L=0.15
W=1.12
nf=1
mult=4
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 -160 0 0 {name=MN_I2
L=0.15
W=0.42
nf=1
mult=4
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -340 0 0 {name=l11 lab=VPWR}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l12 lab=VGND}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l13 lab=VPB}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l14 lab=VNB}
C {devices/opin.sym} 700 -220 0 0 {name=p15 lab=X}
