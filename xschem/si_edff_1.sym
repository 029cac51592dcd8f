v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* si_edff_1.sym    symbol of the drive-1 error-detecting flip-flop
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
L 4 -70 -50 70 -50 {}
L 4 -70 50 70 50 {}
L 4 -70 -50 -70 50 {}
L 4 70 -50 70 50 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 20 -70 20 {}
L 4 70 -20 90 -20 {}
L 4 70 20 90 20 {}
L 4 -20 -70 -20 -50 {}
L 4 20 -70 20 -50 {}
L 4 -20 50 -20 70 {}
L 4 20 50 20 70 {}
B 5 -92.5 17.5 -87.5 22.5 {name=CLK dir=in}
B 5 -92.5 -22.5 -87.5 -17.5 {name=D dir=in}
B 5 -22.5 67.5 -17.5 72.5 {name=VGND dir=inout}
B 5 17.5 67.5 22.5 72.5 {name=VNB dir=inout}
B 5 17.5 -72.5 22.5 -67.5 {name=VPB dir=inout}
B 5 -22.5 -72.5 -17.5 -67.5 {name=VPWR dir=inout}
B 5 87.5 17.5 92.5 22.5 {name=ERR dir=out}
B 5 87.5 -22.5 92.5 -17.5 {name=Q dir=out}
T {D} -65 -26 0 0 0.2 0.2 {}
T {CLK} -65 14 0 0 0.2 0.2 {}
T {Q} 65 -26 0 1 0.2 0.2 {}
T {ERR} 65 14 0 1 0.2 0.2 {}
T {VPWR} -20 -45 0 0 0.15 0.15 {hcenter=true}
T {VPB} 20 -45 0 0 0.15 0.15 {hcenter=true}
T {VGND} -20 35 0 0 0.15 0.15 {hcenter=true}
T {VNB} 20 35 0 0 0.15 0.15 {hcenter=true}
T {@symname} 0 -6 0 0 0.25 0.25 {hcenter=true}
T {@name} 75 -65 0 0 0.2 0.2 {}
