v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ag_inv_1: Y = !A} -400 -440 0 0 0.4 0.4 {}
T {sizes from the rule table, part 4 (rules/sky130.tcl)} -400 -390 0 0 0.25 0.25 {}
N -400 -300 -360 -300 {lab=A}
N -400 -260 -360 -260 {lab=VGND}
N -400 -220 -360 -220 {lab=VNB}
N -400 -180 -360 -180 {lab=VPB}
N -400 -140 -360 -140 {lab=VPWR}
N -340 -100 -300 -100 {lab=Y}
N 20 -90 20 -130 {lab=VPWR}
N 20 90 20 130 {lab=VGND}
N 20 -30 20 0 {lab=Y}
N 20 0 20 30 {lab=Y}
N 20 0 140 0 {lab=Y}
N -20 -60 -60 -60 {lab=A}
N -60 -60 -60 0 {lab=A}
N -60 0 -60 60 {lab=A}
N -60 60 -20 60 {lab=A}
N -140 0 -60 0 {lab=A}
N 20 -60 60 -60 {lab=VPB}
N 20 60 60 60 {lab=VNB}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=A}
C {devices/lab_pin.sym} -360 -300 0 1 {name=l1 sig_type=std_logic lab=A}
C {devices/iopin.sym} -400 -260 0 1 {name=p2 lab=VGND}
C {devices/lab_pin.sym} -360 -260 0 1 {name=l2 sig_type=std_logic lab=VGND}
C {devices/iopin.sym} -400 -220 0 1 {name=p3 lab=VNB}
C {devices/lab_pin.sym} -360 -220 0 1 {name=l3 sig_type=std_logic lab=VNB}
C {devices/iopin.sym} -400 -180 0 1 {name=p4 lab=VPB}
C {devices/lab_pin.sym} -360 -180 0 1 {name=l4 sig_type=std_logic lab=VPB}
C {devices/iopin.sym} -400 -140 0 1 {name=p5 lab=VPWR}
C {devices/lab_pin.sym} -360 -140 0 1 {name=l5 sig_type=std_logic lab=VPWR}
C {devices/opin.sym} -300 -100 0 0 {name=p6 lab=Y}
C {devices/lab_pin.sym} -340 -100 0 0 {name=l6 sig_type=std_logic lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP0
L=0.15
W=2.20
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=MN0
L=0.35
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l7 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 20 130 0 1 {name=l8 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 140 0 0 1 {name=l9 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -140 0 0 0 {name=l10 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 60 -60 0 1 {name=l11 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 60 60 0 1 {name=l12 sig_type=std_logic lab=VNB}
