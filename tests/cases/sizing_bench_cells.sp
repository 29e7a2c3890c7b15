* An inverter for sizing.test's bench spec
.subckt test_inv A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=2.2 L=0.15 nf=4
.ends
