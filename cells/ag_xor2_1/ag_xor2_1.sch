v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ag_xor2_1: X = A ^ B as four nand2: mid = !(A & B), side_a = !(A & mid),} -400 -520 0 0 0.4 0.4 {}
T {side_b = !(B & mid), X = !(side_a & side_b)} -400 -480 0 0 0.4 0.4 {}
T {sizes from the rule table, part 4 (rules/sky130.tcl)} -400 -430 0 0 0.25 0.25 {}
N -400 -380 -360 -380 {lab=A}
C {devices/ipin.sym} -400 -380 0 0 {name=p1 lab=A}
C {devices/lab_pin.sym} -360 -380 0 1 {name=l1 sig_type=std_logic lab=A}
N -400 -340 -360 -340 {lab=B}
C {devices/ipin.sym} -400 -340 0 0 {name=p2 lab=B}
C {devices/lab_pin.sym} -360 -340 0 1 {name=l2 sig_type=std_logic lab=B}
N -400 -300 -360 -300 {lab=VGND}
C {devices/iopin.sym} -400 -300 0 1 {name=p3 lab=VGND}
C {devices/lab_pin.sym} -360 -300 0 1 {name=l3 sig_type=std_logic lab=VGND}
N -400 -260 -360 -260 {lab=VNB}
C {devices/iopin.sym} -400 -260 0 1 {name=p4 lab=VNB}
C {devices/lab_pin.sym} -360 -260 0 1 {name=l4 sig_type=std_logic lab=VNB}
N -400 -220 -360 -220 {lab=VPB}
C {devices/iopin.sym} -400 -220 0 1 {name=p5 lab=VPB}
C {devices/lab_pin.sym} -360 -220 0 1 {name=l5 sig_type=std_logic lab=VPB}
N -400 -180 -360 -180 {lab=VPWR}
C {devices/iopin.sym} -400 -180 0 1 {name=p6 lab=VPWR}
C {devices/lab_pin.sym} -360 -180 0 1 {name=l6 sig_type=std_logic lab=VPWR}
N -400 -140 -360 -140 {lab=X}
C {devices/opin.sym} -400 -140 0 0 {name=p7 lab=X}
C {devices/lab_pin.sym} -360 -140 0 1 {name=l7 sig_type=std_logic lab=X}
N 20 -230 20 -250 {lab=VPWR}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l8 sig_type=std_logic lab=VPWR}
N 20 -170 20 -150 {lab=mid}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l9 sig_type=std_logic lab=mid}
N -20 -200 -40 -200 {lab=B}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l10 sig_type=std_logic lab=B}
N 20 -200 60 -200 {lab=VPB}
C {devices/lab_pin.sym} 60 -200 0 1 {name=l11 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPM1
L=0.15
W=1.10
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
N 180 -230 180 -250 {lab=VPWR}
C {devices/lab_pin.sym} 180 -250 0 1 {name=l12 sig_type=std_logic lab=VPWR}
N 180 -170 180 -150 {lab=mid}
C {devices/lab_pin.sym} 180 -150 0 1 {name=l13 sig_type=std_logic lab=mid}
N 140 -200 120 -200 {lab=A}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l14 sig_type=std_logic lab=A}
N 180 -200 220 -200 {lab=VPB}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l15 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 160 -200 0 0 {name=MPM2
L=0.15
W=1.10
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 -30 20 -50 {lab=mid}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l16 sig_type=std_logic lab=mid}
N 20 30 20 50 {lab=mid_stack}
C {devices/lab_pin.sym} 20 50 0 1 {name=l17 sig_type=std_logic lab=mid_stack}
N -20 0 -40 0 {lab=B}
C {devices/lab_pin.sym} -40 0 0 0 {name=l18 sig_type=std_logic lab=B}
N 20 0 60 0 {lab=VNB}
C {devices/lab_pin.sym} 60 0 0 1 {name=l19 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNM1
L=0.50
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 130 20 110 {lab=mid_stack}
C {devices/lab_pin.sym} 20 110 0 1 {name=l20 sig_type=std_logic lab=mid_stack}
N 20 190 20 210 {lab=VGND}
C {devices/lab_pin.sym} 20 210 0 1 {name=l21 sig_type=std_logic lab=VGND}
N -20 160 -40 160 {lab=A}
C {devices/lab_pin.sym} -40 160 0 0 {name=l22 sig_type=std_logic lab=A}
N 20 160 60 160 {lab=VNB}
C {devices/lab_pin.sym} 60 160 0 1 {name=l23 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 160 0 0 {name=MNM2
L=0.50
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 420 -230 420 -250 {lab=VPWR}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l24 sig_type=std_logic lab=VPWR}
N 420 -170 420 -150 {lab=side_a}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l25 sig_type=std_logic lab=side_a}
N 380 -200 360 -200 {lab=mid}
C {devices/lab_pin.sym} 360 -200 0 0 {name=l26 sig_type=std_logic lab=mid}
N 420 -200 460 -200 {lab=VPB}
C {devices/lab_pin.sym} 460 -200 0 1 {name=l27 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MPSA1
L=0.15
W=1.10
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
N 580 -230 580 -250 {lab=VPWR}
C {devices/lab_pin.sym} 580 -250 0 1 {name=l28 sig_type=std_logic lab=VPWR}
N 580 -170 580 -150 {lab=side_a}
C {devices/lab_pin.sym} 580 -150 0 1 {name=l29 sig_type=std_logic lab=side_a}
N 540 -200 520 -200 {lab=A}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l30 sig_type=std_logic lab=A}
N 580 -200 620 -200 {lab=VPB}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l31 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 560 -200 0 0 {name=MPSA2
L=0.15
W=1.10
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
N 420 -30 420 -50 {lab=side_a}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l32 sig_type=std_logic lab=side_a}
N 420 30 420 50 {lab=side_a_stack}
C {devices/lab_pin.sym} 420 50 0 1 {name=l33 sig_type=std_logic lab=side_a_stack}
N 380 0 360 0 {lab=mid}
C {devices/lab_pin.sym} 360 0 0 0 {name=l34 sig_type=std_logic lab=mid}
N 420 0 460 0 {lab=VNB}
C {devices/lab_pin.sym} 460 0 0 1 {name=l35 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MNSA1
L=0.50
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 420 130 420 110 {lab=side_a_stack}
C {devices/lab_pin.sym} 420 110 0 1 {name=l36 sig_type=std_logic lab=side_a_stack}
N 420 190 420 210 {lab=VGND}
C {devices/lab_pin.sym} 420 210 0 1 {name=l37 sig_type=std_logic lab=VGND}
N 380 160 360 160 {lab=A}
C {devices/lab_pin.sym} 360 160 0 0 {name=l38 sig_type=std_logic lab=A}
N 420 160 460 160 {lab=VNB}
C {devices/lab_pin.sym} 460 160 0 1 {name=l39 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 160 0 0 {name=MNSA2
L=0.50
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 820 -230 820 -250 {lab=VPWR}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l40 sig_type=std_logic lab=VPWR}
N 820 -170 820 -150 {lab=side_b}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l41 sig_type=std_logic lab=side_b}
N 780 -200 760 -200 {lab=B}
C {devices/lab_pin.sym} 760 -200 0 0 {name=l42 sig_type=std_logic lab=B}
N 820 -200 860 -200 {lab=VPB}
C {devices/lab_pin.sym} 860 -200 0 1 {name=l43 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MPSB1
L=0.15
W=1.10
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
N 980 -230 980 -250 {lab=VPWR}
C {devices/lab_pin.sym} 980 -250 0 1 {name=l44 sig_type=std_logic lab=VPWR}
N 980 -170 980 -150 {lab=side_b}
C {devices/lab_pin.sym} 980 -150 0 1 {name=l45 sig_type=std_logic lab=side_b}
N 940 -200 920 -200 {lab=mid}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l46 sig_type=std_logic lab=mid}
N 980 -200 1020 -200 {lab=VPB}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l47 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 960 -200 0 0 {name=MPSB2
L=0.15
W=1.10
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
N 820 -30 820 -50 {lab=side_b}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l48 sig_type=std_logic lab=side_b}
N 820 30 820 50 {lab=side_b_stack}
C {devices/lab_pin.sym} 820 50 0 1 {name=l49 sig_type=std_logic lab=side_b_stack}
N 780 0 760 0 {lab=B}
C {devices/lab_pin.sym} 760 0 0 0 {name=l50 sig_type=std_logic lab=B}
N 820 0 860 0 {lab=VNB}
C {devices/lab_pin.sym} 860 0 0 1 {name=l51 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MNSB1
L=0.50
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 820 130 820 110 {lab=side_b_stack}
C {devices/lab_pin.sym} 820 110 0 1 {name=l52 sig_type=std_logic lab=side_b_stack}
N 820 190 820 210 {lab=VGND}
C {devices/lab_pin.sym} 820 210 0 1 {name=l53 sig_type=std_logic lab=VGND}
N 780 160 760 160 {lab=mid}
C {devices/lab_pin.sym} 760 160 0 0 {name=l54 sig_type=std_logic lab=mid}
N 820 160 860 160 {lab=VNB}
C {devices/lab_pin.sym} 860 160 0 1 {name=l55 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 160 0 0 {name=MNSB2
L=0.50
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1220 -230 1220 -250 {lab=VPWR}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l56 sig_type=std_logic lab=VPWR}
N 1220 -170 1220 -150 {lab=X}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l57 sig_type=std_logic lab=X}
N 1180 -200 1160 -200 {lab=side_a}
C {devices/lab_pin.sym} 1160 -200 0 0 {name=l58 sig_type=std_logic lab=side_a}
N 1220 -200 1260 -200 {lab=VPB}
C {devices/lab_pin.sym} 1260 -200 0 1 {name=l59 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MPX1
L=0.15
W=1.65
nf=3
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1380 -230 1380 -250 {lab=VPWR}
C {devices/lab_pin.sym} 1380 -250 0 1 {name=l60 sig_type=std_logic lab=VPWR}
N 1380 -170 1380 -150 {lab=X}
C {devices/lab_pin.sym} 1380 -150 0 1 {name=l61 sig_type=std_logic lab=X}
N 1340 -200 1320 -200 {lab=side_b}
C {devices/lab_pin.sym} 1320 -200 0 0 {name=l62 sig_type=std_logic lab=side_b}
N 1380 -200 1420 -200 {lab=VPB}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l63 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -200 0 0 {name=MPX2
L=0.15
W=1.65
nf=3
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1220 -30 1220 -50 {lab=X}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l64 sig_type=std_logic lab=X}
N 1220 30 1220 50 {lab=out_stack}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l65 sig_type=std_logic lab=out_stack}
N 1180 0 1160 0 {lab=side_a}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l66 sig_type=std_logic lab=side_a}
N 1220 0 1260 0 {lab=VNB}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l67 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MNX1
L=0.50
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1220 130 1220 110 {lab=out_stack}
C {devices/lab_pin.sym} 1220 110 0 1 {name=l68 sig_type=std_logic lab=out_stack}
N 1220 190 1220 210 {lab=VGND}
C {devices/lab_pin.sym} 1220 210 0 1 {name=l69 sig_type=std_logic lab=VGND}
N 1180 160 1160 160 {lab=side_b}
C {devices/lab_pin.sym} 1160 160 0 0 {name=l70 sig_type=std_logic lab=side_b}
N 1220 160 1260 160 {lab=VNB}
C {devices/lab_pin.sym} 1260 160 0 1 {name=l71 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 160 0 0 {name=MNX2
L=0.50
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
