v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ag_nand2_1: Y = !(A & B)} -400 -440 0 0 0.4 0.4 {}
T {sizes from the rule table, part 4 (rules/sky130.tcl)} -400 -390 0 0 0.25 0.25 {}
N -400 -300 -360 -300 {lab=A}
N -400 -260 -360 -260 {lab=B}
N -400 -220 -360 -220 {lab=VGND}
N -400 -180 -360 -180 {lab=VNB}
N -400 -140 -360 -140 {lab=VPB}
N -400 -100 -360 -100 {lab=VPWR}
N -340 -60 -300 -60 {lab=Y}
N 20 -130 20 -170 {lab=VPWR}
N 20 -170 220 -170 {lab=VPWR}
N 220 -170 220 -130 {lab=VPWR}
N 220 -170 300 -170 {lab=VPWR}
N 20 -70 20 -40 {lab=Y}
N 20 -40 220 -40 {lab=Y}
N 220 -40 220 -70 {lab=Y}
N 220 -40 300 -40 {lab=Y}
N 20 -40 20 30 {lab=Y}
N 20 90 20 110 {lab=stack}
N 20 110 20 130 {lab=stack}
N 20 110 60 110 {lab=stack}
N 20 190 20 230 {lab=VGND}
N -60 -100 -20 -100 {lab=A}
N 140 -100 180 -100 {lab=B}
N -60 60 -20 60 {lab=A}
N -60 160 -20 160 {lab=B}
N 20 -100 60 -100 {lab=VPB}
N 220 -100 260 -100 {lab=VPB}
N 20 60 60 60 {lab=VNB}
N 20 160 60 160 {lab=VNB}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=A}
C {devices/lab_pin.sym} -360 -300 0 1 {name=l1 sig_type=std_logic lab=A}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=B}
C {devices/lab_pin.sym} -360 -260 0 1 {name=l2 sig_type=std_logic lab=B}
C {devices/iopin.sym} -400 -220 0 1 {name=p3 lab=VGND}
C {devices/lab_pin.sym} -360 -220 0 1 {name=l3 sig_type=std_logic lab=VGND}
C {devices/iopin.sym} -400 -180 0 1 {name=p4 lab=VNB}
C {devices/lab_pin.sym} -360 -180 0 1 {name=l4 sig_type=std_logic lab=VNB}
C {devices/iopin.sym} -400 -140 0 1 {name=p5 lab=VPB}
C {devices/lab_pin.sym} -360 -140 0 1 {name=l5 sig_type=std_logic lab=VPB}
C {devices/iopin.sym} -400 -100 0 1 {name=p6 lab=VPWR}
C {devices/lab_pin.sym} -360 -100 0 1 {name=l6 sig_type=std_logic lab=VPWR}
C {devices/opin.sym} -300 -60 0 0 {name=p7 lab=Y}
C {devices/lab_pin.sym} -340 -60 0 0 {name=l7 sig_type=std_logic lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPA
L=0.15
W=2.01
nf=3
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MPB
L=0.15
W=2.01
nf=3
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -170 0 1 {name=l8 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 300 -40 0 1 {name=l9 sig_type=std_logic lab=Y}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=MNA
L=0.35
W=0.84
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 160 0 0 {name=MNB
L=0.35
W=0.84
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 60 110 0 1 {name=l10 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} -60 -100 0 0 {name=l12 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 140 -100 0 0 {name=l13 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -60 60 0 0 {name=l14 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -60 160 0 0 {name=l15 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 60 -100 0 1 {name=l16 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 260 -100 0 1 {name=l17 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 60 60 0 1 {name=l18 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 60 160 0 1 {name=l19 sig_type=std_logic lab=VNB}
