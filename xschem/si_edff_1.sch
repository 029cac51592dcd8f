v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* si_edff_1.sch    error-detecting flip-flop with shadow latch, drive 1
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {clock buffer} 140 -520 0 0 0.6 0.6 {}
T {I1} 150 -390 0 0 0.4 0.4 {}
T {I2} 450 -390 0 0 0.4 0.4 {}
T {input inverter and master} 820 -520 0 0 0.6 0.6 {}
T {I3} 830 -390 0 0 0.4 0.4 {}
T {T1} 1070 -410 0 0 0.4 0.4 {}
T {I4} 1430 -390 0 0 0.4 0.4 {}
T {M1 M2} 1790 -450 0 0 0.4 0.4 {}
T {slave} 2190 -520 0 0 0.6 0.6 {}
T {T3} 2190 -410 0 0 0.4 0.4 {}
T {I6} 2550 -390 0 0 0.4 0.4 {}
T {S1 S2} 2910 -450 0 0 0.4 0.4 {}
T {Q stages} 140 380 0 0 0.6 0.6 {}
T {F} 150 510 0 0 0.4 0.4 {}
T {O} 450 510 0 0 0.4 0.4 {}
T {pulse generator} 920 380 0 0 0.6 0.6 {}
T {D1} 930 510 0 0 0.4 0.4 {}
T {D2} 1230 510 0 0 0.4 0.4 {}
T {D3} 1530 510 0 0 0.4 0.4 {}
T {NA NB} 1910 510 0 0 0.4 0.4 {}
T {IP} 2590 510 0 0 0.4 0.4 {}
T {shadow latch} 140 1280 0 0 0.6 0.6 {}
T {TS} 190 1390 0 0 0.4 0.4 {}
T {H} 550 1410 0 0 0.4 0.4 {}
T {H1 H2} 910 1350 0 0 0.4 0.4 {}
T {XOR of slave and shadow} 1350 1280 0 0 0.6 0.6 {}
T {XA} 1350 1390 0 0 0.4 0.4 {}
T {XB} 1750 1390 0 0 0.4 0.4 {}
T {ERR gate and output inverter} 2140 1280 0 0 0.6 0.6 {}
T {EX EP} 2190 1410 0 0 0.4 0.4 {}
T {EO} 2870 1410 0 0 0.4 0.4 {}
T {I7} 2870 1780 0 0 0.4 0.4 {}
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
N 520 -220 640 -220 {}
N 900 -250 900 -220 {}
N 900 -220 900 -190 {}
N 860 -280 860 -220 {}
N 860 -220 860 -160 {}
N 820 -220 860 -220 {}
N 900 -340 900 -310 {}
N 900 -130 900 -100 {}
N 900 -280 1000 -280 {}
N 900 -160 1000 -160 {}
N 900 -220 1020 -220 {}
N 1020 -220 1130 -220 {}
N 1130 -220 1150 -220 {}
N 1130 -220 1130 -60 {}
N 1130 -60 1150 -60 {}
N 1210 -220 1230 -220 {}
N 1230 -220 1230 -60 {}
N 1210 -60 1230 -60 {}
N 1180 -180 1180 -160 {}
N 1180 -120 1180 -100 {}
N 1180 -360 1180 -220 {}
N 1180 -60 1180 80 {}
N 1230 -220 1320 -220 {}
N 1320 -220 1420 -220 {}
N 1500 -250 1500 -220 {}
N 1500 -220 1500 -190 {}
N 1460 -280 1460 -220 {}
N 1460 -220 1460 -160 {}
N 1420 -220 1460 -220 {}
N 1500 -340 1500 -310 {}
N 1500 -130 1500 -100 {}
N 1500 -280 1600 -280 {}
N 1500 -160 1600 -160 {}
N 1500 -220 1620 -220 {}
N 1860 -400 1860 -370 {}
N 1780 -340 1820 -340 {}
N 1860 -340 1960 -340 {}
N 1860 -310 1860 -280 {}
N 1860 -280 1860 -250 {}
N 1860 -280 1980 -280 {}
N 1780 -220 1820 -220 {}
N 1860 -220 1960 -220 {}
N 1860 -190 1860 -160 {}
N 1860 -160 1860 -130 {}
N 1860 -160 1980 -160 {}
N 1780 -100 1820 -100 {}
N 1860 -100 1960 -100 {}
N 1860 -70 1860 -40 {}
N 1860 -40 1860 -10 {}
N 1860 -40 1980 -40 {}
N 1780 20 1820 20 {}
N 1860 20 1960 20 {}
N 1860 50 1860 80 {}
N 2190 -220 2250 -220 {}
N 2250 -220 2270 -220 {}
N 2250 -220 2250 -60 {}
N 2250 -60 2270 -60 {}
N 2330 -220 2350 -220 {}
N 2350 -220 2350 -60 {}
N 2330 -60 2350 -60 {}
N 2300 -180 2300 -160 {}
N 2300 -120 2300 -100 {}
N 2300 -360 2300 -220 {}
N 2300 -60 2300 80 {}
N 2350 -220 2440 -220 {}
N 2440 -220 2540 -220 {}
N 2620 -250 2620 -220 {}
N 2620 -220 2620 -190 {}
N 2580 -280 2580 -220 {}
N 2580 -220 2580 -160 {}
N 2540 -220 2580 -220 {}
N 2620 -340 2620 -310 {}
N 2620 -130 2620 -100 {}
N 2620 -280 2720 -280 {}
N 2620 -160 2720 -160 {}
N 2620 -220 2740 -220 {}
N 2980 -400 2980 -370 {}
N 2900 -340 2940 -340 {}
N 2980 -340 3080 -340 {}
N 2980 -310 2980 -280 {}
N 2980 -280 2980 -250 {}
N 2980 -280 3100 -280 {}
N 2900 -220 2940 -220 {}
N 2980 -220 3080 -220 {}
N 2980 -190 2980 -160 {}
N 2980 -160 2980 -130 {}
N 2980 -160 3100 -160 {}
N 2900 -100 2940 -100 {}
N 2980 -100 3080 -100 {}
N 2980 -70 2980 -40 {}
N 2980 -40 2980 -10 {}
N 2980 -40 3100 -40 {}
N 2900 20 2940 20 {}
N 2980 20 3080 20 {}
N 2980 50 2980 80 {}
N 220 650 220 680 {}
N 220 680 220 710 {}
N 180 620 180 680 {}
N 180 680 180 740 {}
N 140 680 180 680 {}
N 220 560 220 590 {}
N 220 770 220 800 {}
N 220 620 320 620 {}
N 220 740 320 740 {}
N 220 680 340 680 {}
N 340 680 440 680 {}
N 520 650 520 680 {}
N 520 680 520 710 {}
N 480 620 480 680 {}
N 480 680 480 740 {}
N 440 680 480 680 {}
N 520 560 520 590 {}
N 520 770 520 800 {}
N 520 620 620 620 {}
N 520 740 620 740 {}
N 520 680 700 680 {}
N 1000 650 1000 680 {}
N 1000 680 1000 710 {}
N 960 620 960 680 {}
N 960 680 960 740 {}
N 920 680 960 680 {}
N 1000 560 1000 590 {}
N 1000 770 1000 800 {}
N 1000 620 1100 620 {}
N 1000 740 1100 740 {}
N 1000 680 1120 680 {}
N 1120 680 1220 680 {}
N 1300 650 1300 680 {}
N 1300 680 1300 710 {}
N 1260 620 1260 680 {}
N 1260 680 1260 740 {}
N 1220 680 1260 680 {}
N 1300 560 1300 590 {}
N 1300 770 1300 800 {}
N 1300 620 1400 620 {}
N 1300 740 1400 740 {}
N 1300 680 1420 680 {}
N 1420 680 1520 680 {}
N 1600 650 1600 680 {}
N 1600 680 1600 710 {}
N 1560 620 1560 680 {}
N 1560 680 1560 740 {}
N 1520 680 1560 680 {}
N 1600 560 1600 590 {}
N 1600 770 1600 800 {}
N 1600 620 1700 620 {}
N 1600 740 1700 740 {}
N 1600 680 1720 680 {}
N 1980 560 1980 590 {}
N 1900 620 1940 620 {}
N 1980 620 2080 620 {}
N 1980 650 1980 680 {}
N 1980 680 1980 710 {}
N 1980 680 2100 680 {}
N 1900 740 1940 740 {}
N 1980 740 2080 740 {}
N 1980 770 1980 800 {}
N 1980 800 1980 830 {}
N 1980 800 2100 800 {}
N 1900 860 1940 860 {}
N 1980 860 2080 860 {}
N 1980 890 1980 920 {}
N 2280 560 2280 590 {}
N 2200 620 2240 620 {}
N 2280 620 2380 620 {}
N 2280 650 2280 680 {}
N 2660 650 2660 680 {}
N 2660 680 2660 710 {}
N 2620 620 2620 680 {}
N 2620 680 2620 740 {}
N 2580 680 2620 680 {}
N 2660 560 2660 590 {}
N 2660 770 2660 800 {}
N 2660 620 2760 620 {}
N 2660 740 2760 740 {}
N 2660 680 2780 680 {}
N 190 1580 250 1580 {}
N 250 1580 270 1580 {}
N 250 1580 250 1740 {}
N 250 1740 270 1740 {}
N 330 1580 350 1580 {}
N 350 1580 350 1740 {}
N 330 1740 350 1740 {}
N 300 1620 300 1640 {}
N 300 1680 300 1700 {}
N 300 1440 300 1580 {}
N 300 1740 300 1880 {}
N 350 1580 440 1580 {}
N 440 1580 540 1580 {}
N 620 1550 620 1580 {}
N 620 1580 620 1610 {}
N 580 1520 580 1580 {}
N 580 1580 580 1640 {}
N 540 1580 580 1580 {}
N 620 1460 620 1490 {}
N 620 1670 620 1700 {}
N 620 1520 720 1520 {}
N 620 1640 720 1640 {}
N 620 1580 740 1580 {}
N 980 1400 980 1430 {}
N 900 1460 940 1460 {}
N 980 1460 1080 1460 {}
N 980 1490 980 1520 {}
N 980 1520 980 1550 {}
N 980 1520 1100 1520 {}
N 900 1580 940 1580 {}
N 980 1580 1080 1580 {}
N 980 1610 980 1640 {}
N 980 1640 980 1670 {}
N 980 1640 1100 1640 {}
N 900 1700 940 1700 {}
N 980 1700 1080 1700 {}
N 980 1730 980 1760 {}
N 980 1760 980 1790 {}
N 980 1760 1100 1760 {}
N 900 1820 940 1820 {}
N 980 1820 1080 1820 {}
N 980 1850 980 1880 {}
N 1350 1580 1410 1580 {}
N 1410 1580 1430 1580 {}
N 1410 1580 1410 1740 {}
N 1410 1740 1430 1740 {}
N 1490 1580 1510 1580 {}
N 1510 1580 1510 1740 {}
N 1490 1740 1510 1740 {}
N 1460 1620 1460 1640 {}
N 1460 1680 1460 1700 {}
N 1460 1440 1460 1580 {}
N 1460 1740 1460 1880 {}
N 1510 1580 1580 1580 {}
N 1750 1580 1810 1580 {}
N 1810 1580 1830 1580 {}
N 1810 1580 1810 1740 {}
N 1810 1740 1830 1740 {}
N 1890 1580 1910 1580 {}
N 1910 1580 1910 1740 {}
N 1890 1740 1910 1740 {}
N 1860 1620 1860 1640 {}
N 1860 1680 1860 1700 {}
N 1860 1440 1860 1580 {}
N 1860 1740 1860 1880 {}
N 1910 1580 1980 1580 {}
N 2260 1460 2260 1490 {}
N 2180 1520 2220 1520 {}
N 2260 1520 2360 1520 {}
N 2260 1550 2260 1580 {}
N 2260 1580 2260 1610 {}
N 2260 1580 2380 1580 {}
N 2180 1640 2220 1640 {}
N 2260 1640 2360 1640 {}
N 2260 1670 2260 1700 {}
N 2260 1700 2260 1730 {}
N 2260 1700 2380 1700 {}
N 2180 1760 2220 1760 {}
N 2260 1760 2360 1760 {}
N 2260 1790 2260 1820 {}
N 2560 1460 2560 1490 {}
N 2480 1520 2520 1520 {}
N 2560 1520 2660 1520 {}
N 2560 1550 2560 1580 {}
N 2940 1550 2940 1580 {}
N 2940 1580 2940 1610 {}
N 2900 1520 2900 1580 {}
N 2900 1580 2900 1640 {}
N 2860 1580 2900 1580 {}
N 2940 1460 2940 1490 {}
N 2940 1670 2940 1700 {}
N 2940 1520 3040 1520 {}
N 2940 1640 3040 1640 {}
N 2940 1580 3120 1580 {}
N 2940 1850 2940 1880 {}
N 2940 1880 2940 1910 {}
N 2900 1820 2900 1880 {}
N 2900 1880 2900 1940 {}
N 2860 1880 2900 1880 {}
N 2940 1760 2940 1790 {}
N 2940 1970 2940 2000 {}
N 2940 1820 3040 1820 {}
N 2940 1940 3040 1940 {}
N 2940 1880 3120 1880 {}
C {devices/iopin.sym} -120 -380 0 0 {name=p1 lab=VPWR}
C {devices/iopin.sym} -120 -340 0 0 {name=p2 lab=VPB}
C {devices/iopin.sym} -120 -300 0 0 {name=p3 lab=VNB}
C {devices/iopin.sym} -120 -260 0 0 {name=p4 lab=VGND}
C {devices/ipin.sym} 140 -220 0 0 {name=p5 lab=CLK}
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
W=0.52
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -340 0 0 {name=l6 lab=VPWR}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l7 lab=VGND}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l8 lab=VPB}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l9 lab=VNB}
C {devices/lab_wire.sym} 340 -220 0 0 {name=l10 lab=cn}
C {sky130_fd_pr/pfet_01v8.sym} 500 -280 0 0 {name=MP_I2
L=0.15
W=1.12
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 -160 0 0 {name=MN_I2
L=0.15
W=0.52
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -340 0 0 {name=l11 lab=VPWR}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l12 lab=VGND}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l13 lab=VPB}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l14 lab=VNB}
C {devices/lab_pin.sym} 640 -220 0 1 {name=l15 lab=cp}
C {devices/ipin.sym} 820 -220 0 0 {name=p16 lab=D}
C {sky130_fd_pr/pfet_01v8.sym} 880 -280 0 0 {name=MP_I3
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 880 -160 0 0 {name=MN_I3
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -340 0 0 {name=l17 lab=VPWR}
C {devices/lab_pin.sym} 900 -100 0 0 {name=l18 lab=VGND}
C {devices/lab_pin.sym} 1000 -280 0 1 {name=l19 lab=VPB}
C {devices/lab_pin.sym} 1000 -160 0 1 {name=l20 lab=VNB}
C {devices/lab_wire.sym} 1020 -220 0 0 {name=l21 lab=db}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -200 3 0 {name=MN_T1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -80 1 0 {name=MP_T1
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -160 0 0 {name=l22 lab=cn}
C {devices/lab_pin.sym} 1180 -120 0 0 {name=l23 lab=cp}
C {devices/lab_pin.sym} 1180 -360 0 0 {name=l24 lab=VNB}
C {devices/lab_pin.sym} 1180 80 0 0 {name=l25 lab=VPB}
C {devices/lab_wire.sym} 1320 -220 0 0 {name=l26 lab=m}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -280 0 0 {name=MP_I4
L=0.15
W=1.12
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -160 0 0 {name=MN_I4
L=0.15
W=0.52
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -340 0 0 {name=l27 lab=VPWR}
C {devices/lab_pin.sym} 1500 -100 0 0 {name=l28 lab=VGND}
C {devices/lab_pin.sym} 1600 -280 0 1 {name=l29 lab=VPB}
C {devices/lab_pin.sym} 1600 -160 0 1 {name=l30 lab=VNB}
C {devices/lab_pin.sym} 1620 -220 0 1 {name=l31 lab=mb}
C {devices/lab_pin.sym} 1860 -400 0 0 {name=l32 lab=VPWR}
C {devices/lab_pin.sym} 1780 -340 0 0 {name=l33 lab=mb}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -340 0 0 {name=MP_M1
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 -340 0 1 {name=l34 lab=VPB}
C {devices/lab_pin.sym} 1980 -280 0 1 {name=l35 lab=mp}
C {devices/lab_pin.sym} 1780 -220 0 0 {name=l36 lab=cn}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -220 0 0 {name=MP_M2
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 -220 0 1 {name=l37 lab=VPB}
C {devices/lab_pin.sym} 1980 -160 0 1 {name=l38 lab=m}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l39 lab=cp}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -100 0 0 {name=MN_M2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 -100 0 1 {name=l40 lab=VNB}
C {devices/lab_pin.sym} 1980 -40 0 1 {name=l41 lab=mn}
C {devices/lab_pin.sym} 1780 20 0 0 {name=l42 lab=mb}
C {sky130_fd_pr/nfet_01v8.sym} 1840 20 0 0 {name=MN_M1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 20 0 1 {name=l43 lab=VNB}
C {devices/lab_pin.sym} 1860 80 0 0 {name=l44 lab=VGND}
C {devices/lab_pin.sym} 2190 -220 0 0 {name=l45 lab=mb}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -200 3 0 {name=MN_T3
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -80 1 0 {name=MP_T3
L=0.15
W=0.60
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 -160 0 0 {name=l46 lab=cp}
C {devices/lab_pin.sym} 2300 -120 0 0 {name=l47 lab=cn}
C {devices/lab_pin.sym} 2300 -360 0 0 {name=l48 lab=VNB}
C {devices/lab_pin.sym} 2300 80 0 0 {name=l49 lab=VPB}
C {devices/lab_wire.sym} 2440 -220 0 0 {name=l50 lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -280 0 0 {name=MP_I6
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -160 0 0 {name=MN_I6
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -340 0 0 {name=l51 lab=VPWR}
C {devices/lab_pin.sym} 2620 -100 0 0 {name=l52 lab=VGND}
C {devices/lab_pin.sym} 2720 -280 0 1 {name=l53 lab=VPB}
C {devices/lab_pin.sym} 2720 -160 0 1 {name=l54 lab=VNB}
C {devices/lab_pin.sym} 2740 -220 0 1 {name=l55 lab=sb}
C {devices/lab_pin.sym} 2980 -400 0 0 {name=l56 lab=VPWR}
C {devices/lab_pin.sym} 2900 -340 0 0 {name=l57 lab=sb}
C {sky130_fd_pr/pfet_01v8.sym} 2960 -340 0 0 {name=MP_S1
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 -340 0 1 {name=l58 lab=VPB}
C {devices/lab_pin.sym} 3100 -280 0 1 {name=l59 lab=sp}
C {devices/lab_pin.sym} 2900 -220 0 0 {name=l60 lab=cp}
C {sky130_fd_pr/pfet_01v8.sym} 2960 -220 0 0 {name=MP_S2
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 -220 0 1 {name=l61 lab=VPB}
C {devices/lab_pin.sym} 3100 -160 0 1 {name=l62 lab=s}
C {devices/lab_pin.sym} 2900 -100 0 0 {name=l63 lab=cn}
C {sky130_fd_pr/nfet_01v8.sym} 2960 -100 0 0 {name=MN_S2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 -100 0 1 {name=l64 lab=VNB}
C {devices/lab_pin.sym} 3100 -40 0 1 {name=l65 lab=sn}
C {devices/lab_pin.sym} 2900 20 0 0 {name=l66 lab=sb}
C {sky130_fd_pr/nfet_01v8.sym} 2960 20 0 0 {name=MN_S1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 20 0 1 {name=l67 lab=VNB}
C {devices/lab_pin.sym} 2980 80 0 0 {name=l68 lab=VGND}
C {devices/lab_pin.sym} 140 680 0 0 {name=l69 lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 200 620 0 0 {name=MP_F
L=0.15
W=1.12
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 740 0 0 {name=MN_F
L=0.15
W=0.52
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 560 0 0 {name=l70 lab=VPWR}
C {devices/lab_pin.sym} 220 800 0 0 {name=l71 lab=VGND}
C {devices/lab_pin.sym} 320 620 0 1 {name=l72 lab=VPB}
C {devices/lab_pin.sym} 320 740 0 1 {name=l73 lab=VNB}
C {devices/lab_wire.sym} 340 680 0 0 {name=l74 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 500 620 0 0 {name=MP_O
L=0.15
W=1.12
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 740 0 0 {name=MN_O
L=0.15
W=0.64
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 560 0 0 {name=l75 lab=VPWR}
C {devices/lab_pin.sym} 520 800 0 0 {name=l76 lab=VGND}
C {devices/lab_pin.sym} 620 620 0 1 {name=l77 lab=VPB}
C {devices/lab_pin.sym} 620 740 0 1 {name=l78 lab=VNB}
C {devices/opin.sym} 700 680 0 0 {name=p79 lab=Q}
C {devices/lab_pin.sym} 920 680 0 0 {name=l80 lab=cp}
C {sky130_fd_pr/pfet_01v8.sym} 980 620 0 0 {name=MP_D1
L=0.30
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 980 740 0 0 {name=MN_D1
L=0.30
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 560 0 0 {name=l81 lab=VPWR}
C {devices/lab_pin.sym} 1000 800 0 0 {name=l82 lab=VGND}
C {devices/lab_pin.sym} 1100 620 0 1 {name=l83 lab=VPB}
C {devices/lab_pin.sym} 1100 740 0 1 {name=l84 lab=VNB}
C {devices/lab_wire.sym} 1120 680 0 0 {name=l85 lab=d1}
C {sky130_fd_pr/pfet_01v8.sym} 1280 620 0 0 {name=MP_D2
L=0.30
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1280 740 0 0 {name=MN_D2
L=0.30
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 560 0 0 {name=l86 lab=VPWR}
C {devices/lab_pin.sym} 1300 800 0 0 {name=l87 lab=VGND}
C {devices/lab_pin.sym} 1400 620 0 1 {name=l88 lab=VPB}
C {devices/lab_pin.sym} 1400 740 0 1 {name=l89 lab=VNB}
C {devices/lab_wire.sym} 1420 680 0 0 {name=l90 lab=d2}
C {sky130_fd_pr/pfet_01v8.sym} 1580 620 0 0 {name=MP_D3
L=0.30
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1580 740 0 0 {name=MN_D3
L=0.30
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 560 0 0 {name=l91 lab=VPWR}
C {devices/lab_pin.sym} 1600 800 0 0 {name=l92 lab=VGND}
C {devices/lab_pin.sym} 1700 620 0 1 {name=l93 lab=VPB}
C {devices/lab_pin.sym} 1700 740 0 1 {name=l94 lab=VNB}
C {devices/lab_pin.sym} 1720 680 0 1 {name=l95 lab=d3}
C {devices/lab_pin.sym} 1980 560 0 0 {name=l96 lab=VPWR}
C {devices/lab_pin.sym} 1900 620 0 0 {name=l97 lab=cp}
C {sky130_fd_pr/pfet_01v8.sym} 1960 620 0 0 {name=MP_NA
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 620 0 1 {name=l98 lab=VPB}
C {devices/lab_pin.sym} 2100 680 0 1 {name=l99 lab=pb}
C {devices/lab_pin.sym} 1900 740 0 0 {name=l100 lab=cp}
C {sky130_fd_pr/nfet_01v8.sym} 1960 740 0 0 {name=MN_NA
L=0.15
W=0.64
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 740 0 1 {name=l101 lab=VNB}
C {devices/lab_pin.sym} 2100 800 0 1 {name=l102 lab=na}
C {devices/lab_pin.sym} 1900 860 0 0 {name=l103 lab=d3}
C {sky130_fd_pr/nfet_01v8.sym} 1960 860 0 0 {name=MN_NB
L=0.15
W=0.64
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 860 0 1 {name=l104 lab=VNB}
C {devices/lab_pin.sym} 1980 920 0 0 {name=l105 lab=VGND}
C {devices/lab_pin.sym} 2280 560 0 0 {name=l106 lab=VPWR}
C {devices/lab_pin.sym} 2200 620 0 0 {name=l107 lab=d3}
C {sky130_fd_pr/pfet_01v8.sym} 2260 620 0 0 {name=MP_NB
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2380 620 0 1 {name=l108 lab=VPB}
C {devices/lab_pin.sym} 2280 680 0 0 {name=l109 lab=pb}
C {devices/lab_pin.sym} 2580 680 0 0 {name=l110 lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 2640 620 0 0 {name=MP_IP
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2640 740 0 0 {name=MN_IP
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2660 560 0 0 {name=l111 lab=VPWR}
C {devices/lab_pin.sym} 2660 800 0 0 {name=l112 lab=VGND}
C {devices/lab_pin.sym} 2760 620 0 1 {name=l113 lab=VPB}
C {devices/lab_pin.sym} 2760 740 0 1 {name=l114 lab=VNB}
C {devices/lab_pin.sym} 2780 680 0 1 {name=l115 lab=p}
C {devices/lab_pin.sym} 190 1580 0 0 {name=l116 lab=db}
C {sky130_fd_pr/nfet_01v8.sym} 300 1600 3 0 {name=MN_TS
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 300 1720 1 0 {name=MP_TS
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 1640 0 0 {name=l117 lab=p}
C {devices/lab_pin.sym} 300 1680 0 0 {name=l118 lab=pb}
C {devices/lab_pin.sym} 300 1440 0 0 {name=l119 lab=VNB}
C {devices/lab_pin.sym} 300 1880 0 0 {name=l120 lab=VPB}
C {devices/lab_wire.sym} 440 1580 0 0 {name=l121 lab=h}
C {sky130_fd_pr/pfet_01v8.sym} 600 1520 0 0 {name=MP_H
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 600 1640 0 0 {name=MN_H
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1460 0 0 {name=l122 lab=VPWR}
C {devices/lab_pin.sym} 620 1700 0 0 {name=l123 lab=VGND}
C {devices/lab_pin.sym} 720 1520 0 1 {name=l124 lab=VPB}
C {devices/lab_pin.sym} 720 1640 0 1 {name=l125 lab=VNB}
C {devices/lab_pin.sym} 740 1580 0 1 {name=l126 lab=hb}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l127 lab=VPWR}
C {devices/lab_pin.sym} 900 1460 0 0 {name=l128 lab=hb}
C {sky130_fd_pr/pfet_01v8.sym} 960 1460 0 0 {name=MP_H1
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 1460 0 1 {name=l129 lab=VPB}
C {devices/lab_pin.sym} 1100 1520 0 1 {name=l130 lab=hp}
C {devices/lab_pin.sym} 900 1580 0 0 {name=l131 lab=p}
C {sky130_fd_pr/pfet_01v8.sym} 960 1580 0 0 {name=MP_H2
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 1580 0 1 {name=l132 lab=VPB}
C {devices/lab_pin.sym} 1100 1640 0 1 {name=l133 lab=h}
C {devices/lab_pin.sym} 900 1700 0 0 {name=l134 lab=pb}
C {sky130_fd_pr/nfet_01v8.sym} 960 1700 0 0 {name=MN_H2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 1700 0 1 {name=l135 lab=VNB}
C {devices/lab_pin.sym} 1100 1760 0 1 {name=l136 lab=hn}
C {devices/lab_pin.sym} 900 1820 0 0 {name=l137 lab=hb}
C {sky130_fd_pr/nfet_01v8.sym} 960 1820 0 0 {name=MN_H1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 1820 0 1 {name=l138 lab=VNB}
C {devices/lab_pin.sym} 980 1880 0 0 {name=l139 lab=VGND}
C {devices/lab_pin.sym} 1350 1580 0 0 {name=l140 lab=h}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1600 3 0 {name=MN_XA
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1720 1 0 {name=MP_XA
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 1640 0 0 {name=l141 lab=sc}
C {devices/lab_pin.sym} 1460 1680 0 0 {name=l142 lab=sb}
C {devices/lab_pin.sym} 1460 1440 0 0 {name=l143 lab=VNB}
C {devices/lab_pin.sym} 1460 1880 0 0 {name=l144 lab=VPB}
C {devices/lab_pin.sym} 1580 1580 0 1 {name=l145 lab=x}
C {devices/lab_pin.sym} 1750 1580 0 0 {name=l146 lab=hb}
C {sky130_fd_pr/nfet_01v8.sym} 1860 1600 3 0 {name=MN_XB
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1860 1720 1 0 {name=MP_XB
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 1640 0 0 {name=l147 lab=sb}
C {devices/lab_pin.sym} 1860 1680 0 0 {name=l148 lab=sc}
C {devices/lab_pin.sym} 1860 1440 0 0 {name=l149 lab=VNB}
C {devices/lab_pin.sym} 1860 1880 0 0 {name=l150 lab=VPB}
C {devices/lab_pin.sym} 1980 1580 0 1 {name=l151 lab=x}
C {devices/lab_pin.sym} 2260 1460 0 0 {name=l152 lab=VPWR}
C {devices/lab_pin.sym} 2180 1520 0 0 {name=l153 lab=x}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1520 0 0 {name=MP_EX
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 1520 0 1 {name=l154 lab=VPB}
C {devices/lab_pin.sym} 2380 1580 0 1 {name=l155 lab=eb}
C {devices/lab_pin.sym} 2180 1640 0 0 {name=l156 lab=x}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1640 0 0 {name=MN_EX
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 1640 0 1 {name=l157 lab=VNB}
C {devices/lab_pin.sym} 2380 1700 0 1 {name=l158 lab=ea}
C {devices/lab_pin.sym} 2180 1760 0 0 {name=l159 lab=pb}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1760 0 0 {name=MN_EP
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 1760 0 1 {name=l160 lab=VNB}
C {devices/lab_pin.sym} 2260 1820 0 0 {name=l161 lab=VGND}
C {devices/lab_pin.sym} 2560 1460 0 0 {name=l162 lab=VPWR}
C {devices/lab_pin.sym} 2480 1520 0 0 {name=l163 lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 2540 1520 0 0 {name=MP_EP
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2660 1520 0 1 {name=l164 lab=VPB}
C {devices/lab_pin.sym} 2560 1580 0 0 {name=l165 lab=eb}
C {devices/lab_pin.sym} 2860 1580 0 0 {name=l166 lab=eb}
C {sky130_fd_pr/pfet_01v8.sym} 2920 1520 0 0 {name=MP_EO
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2920 1640 0 0 {name=MN_EO
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2940 1460 0 0 {name=l167 lab=VPWR}
C {devices/lab_pin.sym} 2940 1700 0 0 {name=l168 lab=VGND}
C {devices/lab_pin.sym} 3040 1520 0 1 {name=l169 lab=VPB}
C {devices/lab_pin.sym} 3040 1640 0 1 {name=l170 lab=VNB}
C {devices/opin.sym} 3120 1580 0 0 {name=p171 lab=ERR}
C {sky130_fd_pr/pfet_01v8.sym} 2920 1820 0 0 {name=MP_I7
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2920 1940 0 0 {name=MN_I7
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2940 1760 0 0 {name=l300 lab=VPWR}
C {devices/lab_pin.sym} 2940 2000 0 0 {name=l301 lab=VGND}
C {devices/lab_pin.sym} 3040 1820 0 1 {name=l302 lab=VPB}
C {devices/lab_pin.sym} 3040 1940 0 1 {name=l303 lab=VNB}
C {devices/lab_pin.sym} 2860 1880 0 0 {name=l304 lab=sb}
C {devices/lab_pin.sym} 3120 1880 0 1 {name=l305 lab=sc}
