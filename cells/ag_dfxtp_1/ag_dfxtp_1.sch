v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ag_dfxtp_1: Q = D at CLK rising} -400 -640 0 0 0.4 0.4 {}
T {sizes from the rule table, part 4 (rules/sky130.tcl)} -400 -590 0 0 0.25 0.25 {}
N -400 -500 -360 -500 {lab=CLK}
N -400 -460 -360 -460 {lab=D}
N -400 -420 -360 -420 {lab=VGND}
N -400 -380 -360 -380 {lab=VNB}
N -400 -340 -360 -340 {lab=VPB}
N -400 -300 -360 -300 {lab=VPWR}
N -340 -260 -300 -260 {lab=Q}
N -180 70 -180 50 {lab=ckn}
N -180 130 -180 150 {lab=VGND}
N -220 100 -260 100 {lab=CLK}
N -180 100 -140 100 {lab=VNB}
N -180 -90 -180 -110 {lab=VPWR}
N -180 -30 -180 -10 {lab=ckn}
N -220 -60 -260 -60 {lab=CLK}
N -180 -60 -140 -60 {lab=VPB}
N 20 70 20 50 {lab=ckp}
N 20 130 20 150 {lab=VGND}
N -20 100 -60 100 {lab=ckn}
N 20 100 60 100 {lab=VNB}
N 20 -90 20 -110 {lab=VPWR}
N 20 -30 20 -10 {lab=ckp}
N -20 -60 -60 -60 {lab=ckn}
N 20 -60 60 -60 {lab=VPB}
N 220 70 220 50 {lab=D}
N 220 130 220 150 {lab=m}
N 180 100 140 100 {lab=ckn}
N 220 100 260 100 {lab=VNB}
N 220 -90 220 -110 {lab=m}
N 220 -30 220 -10 {lab=D}
N 180 -60 140 -60 {lab=ckp}
N 220 -60 260 -60 {lab=VPB}
N 420 70 420 50 {lab=mb}
N 420 130 420 150 {lab=VGND}
N 380 100 340 100 {lab=m}
N 420 100 460 100 {lab=VNB}
N 420 -90 420 -110 {lab=VPWR}
N 420 -30 420 -10 {lab=mb}
N 380 -60 340 -60 {lab=m}
N 420 -60 460 -60 {lab=VPB}
N 620 70 620 50 {lab=mk}
N 620 130 620 150 {lab=VGND}
N 580 100 540 100 {lab=mb}
N 620 100 660 100 {lab=VNB}
N 620 -90 620 -110 {lab=VPWR}
N 620 -30 620 -10 {lab=mk}
N 580 -60 540 -60 {lab=mb}
N 620 -60 660 -60 {lab=VPB}
N 820 70 820 50 {lab=mk}
N 820 130 820 150 {lab=m}
N 780 100 740 100 {lab=ckp}
N 820 100 860 100 {lab=VNB}
N 820 -90 820 -110 {lab=m}
N 820 -30 820 -10 {lab=mk}
N 780 -60 740 -60 {lab=ckn}
N 820 -60 860 -60 {lab=VPB}
N 1020 70 1020 50 {lab=mb}
N 1020 130 1020 150 {lab=s}
N 980 100 940 100 {lab=ckp}
N 1020 100 1060 100 {lab=VNB}
N 1020 -90 1020 -110 {lab=s}
N 1020 -30 1020 -10 {lab=mb}
N 980 -60 940 -60 {lab=ckn}
N 1020 -60 1060 -60 {lab=VPB}
N 1220 70 1220 50 {lab=Q}
N 1220 130 1220 150 {lab=VGND}
N 1180 100 1140 100 {lab=s}
N 1220 100 1260 100 {lab=VNB}
N 1220 -90 1220 -110 {lab=VPWR}
N 1220 -30 1220 -10 {lab=Q}
N 1180 -60 1140 -60 {lab=s}
N 1220 -60 1260 -60 {lab=VPB}
N 1420 70 1420 50 {lab=sk}
N 1420 130 1420 150 {lab=VGND}
N 1380 100 1340 100 {lab=Q}
N 1420 100 1460 100 {lab=VNB}
N 1420 -90 1420 -110 {lab=VPWR}
N 1420 -30 1420 -10 {lab=sk}
N 1380 -60 1340 -60 {lab=Q}
N 1420 -60 1460 -60 {lab=VPB}
N 1620 70 1620 50 {lab=sk}
N 1620 130 1620 150 {lab=s}
N 1580 100 1540 100 {lab=ckn}
N 1620 100 1660 100 {lab=VNB}
N 1620 -90 1620 -110 {lab=s}
N 1620 -30 1620 -10 {lab=sk}
N 1580 -60 1540 -60 {lab=ckp}
N 1620 -60 1660 -60 {lab=VPB}
C {devices/ipin.sym} -400 -500 0 0 {name=p1 lab=CLK}
C {devices/lab_pin.sym} -360 -500 0 1 {name=l1 sig_type=std_logic lab=CLK}
C {devices/ipin.sym} -400 -460 0 0 {name=p2 lab=D}
C {devices/lab_pin.sym} -360 -460 0 1 {name=l2 sig_type=std_logic lab=D}
C {devices/iopin.sym} -400 -420 0 1 {name=p3 lab=VGND}
C {devices/lab_pin.sym} -360 -420 0 1 {name=l3 sig_type=std_logic lab=VGND}
C {devices/iopin.sym} -400 -380 0 1 {name=p4 lab=VNB}
C {devices/lab_pin.sym} -360 -380 0 1 {name=l4 sig_type=std_logic lab=VNB}
C {devices/iopin.sym} -400 -340 0 1 {name=p5 lab=VPB}
C {devices/lab_pin.sym} -360 -340 0 1 {name=l5 sig_type=std_logic lab=VPB}
C {devices/iopin.sym} -400 -300 0 1 {name=p6 lab=VPWR}
C {devices/lab_pin.sym} -360 -300 0 1 {name=l6 sig_type=std_logic lab=VPWR}
C {devices/opin.sym} -300 -260 0 0 {name=p7 lab=Q}
C {devices/lab_pin.sym} -340 -260 0 0 {name=l7 sig_type=std_logic lab=Q}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 100 0 0 {name=MNCK1
L=0.50
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -180 50 0 1 {name=l8 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} -180 150 0 1 {name=l9 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} -260 100 0 0 {name=l10 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -140 100 0 1 {name=l11 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} -200 -60 0 0 {name=MPCK1
L=0.15
W=2.20
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -110 0 1 {name=l12 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -180 -10 0 1 {name=l13 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} -260 -60 0 0 {name=l14 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -140 -60 0 1 {name=l15 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MNCK2
L=0.50
W=0.84
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 50 0 1 {name=l16 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 20 150 0 1 {name=l17 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} -60 100 0 0 {name=l18 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 60 100 0 1 {name=l19 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MPCK2
L=0.15
W=4.40
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l20 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l21 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} -60 -60 0 0 {name=l22 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 60 -60 0 1 {name=l23 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=MNM
L=0.50
W=0.84
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 50 0 1 {name=l24 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 220 150 0 1 {name=l25 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 140 100 0 0 {name=l26 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 260 100 0 1 {name=l27 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MPM
L=0.15
W=4.40
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -110 0 1 {name=l28 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 220 -10 0 1 {name=l29 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 140 -60 0 0 {name=l30 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 260 -60 0 1 {name=l31 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=MNMF
L=0.50
W=0.84
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 50 0 1 {name=l32 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 420 150 0 1 {name=l33 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 340 100 0 0 {name=l34 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 460 100 0 1 {name=l35 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=MPMF
L=0.15
W=5.50
nf=10
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l36 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l37 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 340 -60 0 0 {name=l38 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 460 -60 0 1 {name=l39 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=MNMKI
L=0.35
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 50 0 1 {name=l40 sig_type=std_logic lab=mk}
C {devices/lab_pin.sym} 620 150 0 1 {name=l41 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 540 100 0 0 {name=l42 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 660 100 0 1 {name=l43 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MPMKI
L=0.15
W=0.55
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -110 0 1 {name=l44 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l45 sig_type=std_logic lab=mk}
C {devices/lab_pin.sym} 540 -60 0 0 {name=l46 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 660 -60 0 1 {name=l47 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 100 0 0 {name=MNMKG
L=0.35
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 50 0 1 {name=l48 sig_type=std_logic lab=mk}
C {devices/lab_pin.sym} 820 150 0 1 {name=l49 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 740 100 0 0 {name=l50 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 860 100 0 1 {name=l51 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 800 -60 0 0 {name=MPMKG
L=0.15
W=0.55
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -110 0 1 {name=l52 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 820 -10 0 1 {name=l53 sig_type=std_logic lab=mk}
C {devices/lab_pin.sym} 740 -60 0 0 {name=l54 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 860 -60 0 1 {name=l55 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 100 0 0 {name=MNS
L=0.50
W=0.84
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l56 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l57 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 940 100 0 0 {name=l58 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 1060 100 0 1 {name=l59 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -60 0 0 {name=MPS
L=0.15
W=3.30
nf=6
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -110 0 1 {name=l60 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1020 -10 0 1 {name=l61 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 940 -60 0 0 {name=l62 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 1060 -60 0 1 {name=l63 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 100 0 0 {name=MNSF
L=0.50
W=1.26
nf=3
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l64 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l65 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1140 100 0 0 {name=l66 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1260 100 0 1 {name=l67 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -60 0 0 {name=MPSF
L=0.15
W=6.60
nf=12
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -110 0 1 {name=l68 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1220 -10 0 1 {name=l69 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1140 -60 0 0 {name=l70 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1260 -60 0 1 {name=l71 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 100 0 0 {name=MNSKI
L=0.35
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l72 sig_type=std_logic lab=sk}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l73 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1340 100 0 0 {name=l74 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1460 100 0 1 {name=l75 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -60 0 0 {name=MPSKI
L=0.15
W=0.55
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -110 0 1 {name=l76 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1420 -10 0 1 {name=l77 sig_type=std_logic lab=sk}
C {devices/lab_pin.sym} 1340 -60 0 0 {name=l78 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1460 -60 0 1 {name=l79 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 100 0 0 {name=MNSKG
L=0.35
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 50 0 1 {name=l80 sig_type=std_logic lab=sk}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l81 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1540 100 0 0 {name=l82 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 1660 100 0 1 {name=l83 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -60 0 0 {name=MPSKG
L=0.15
W=0.55
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -110 0 1 {name=l84 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1620 -10 0 1 {name=l85 sig_type=std_logic lab=sk}
C {devices/lab_pin.sym} 1540 -60 0 0 {name=l86 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 1660 -60 0 1 {name=l87 sig_type=std_logic lab=VPB}
