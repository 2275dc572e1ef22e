* inverter with one line the generator cannot draw
.subckt ifpac_12t__inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.665 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.8 l=0.15
Q1 Y A VGND npn
.ends
