v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* si_clkbuf_4.sym    symbol of the drive-4 clock buffer
* =============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
lvs_format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -20 -70 -20 -50 {}
L 4 20 -70 20 -50 {}
L 4 -20 50 -20 70 {}
L 4 20 50 20 70 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=in}
B 5 -22.5 67.5 -17.5 72.5 {name=VGND dir=inout}
B 5 17.5 67.5 22.5 72.5 {name=VNB dir=inout}
B 5 17.5 -72.5 22.5 -67.5 {name=VPB dir=inout}
B 5 -22.5 -72.5 -17.5 -67.5 {name=VPWR dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=X dir=out}
T {A} -55 -6 0 0 0.2 0.2 {}
T {X} 55 -6 0 1 0.2 0.2 {}
T {VPWR} -20 -45 0 0 0.15 0.15 {hcenter=true}
T {VPB} 20 -45 0 0 0.15 0.15 {hcenter=true}
T {VGND} -20 35 0 0 0.15 0.15 {hcenter=true}
T {VNB} 20 35 0 0 0.15 0.15 {hcenter=true}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -65 0 0 0.2 0.2 {}
