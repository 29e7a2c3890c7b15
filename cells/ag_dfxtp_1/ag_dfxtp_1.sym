v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -82.5 17.5 -77.5 22.5 {name=CLK dir=in}
L 4 -80 20 -60 20 {}
L 4 -60 10 -50 20 {}
L 4 -50 20 -60 30 {}
T {CLK} -45 16 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=D dir=in}
L 4 -80 -20 -60 -20 {}
T {D} -55 -24 0 0 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=VGND dir=inout}
L 4 -20 60 -20 80 {}
T {VGND} -18 47 0 0 0.15 0.15 {}
B 5 17.5 77.5 22.5 82.5 {name=VNB dir=inout}
L 4 20 60 20 80 {}
T {VNB} 22 47 0 0 0.15 0.15 {}
B 5 17.5 -82.5 22.5 -77.5 {name=VPB dir=inout}
L 4 20 -80 20 -60 {}
T {VPB} 22 -57 0 0 0.15 0.15 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VPWR dir=inout}
L 4 -20 -80 -20 -60 {}
T {VPWR} -18 -57 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=Q dir=out}
L 4 60 -20 80 -20 {}
T {Q} 55 -24 0 1 0.2 0.2 {}
T {dfxtp} -25 -4 0 0 0.25 0.25 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {@symname} -60 75 0 0 0.2 0.2 {}
