* Bad input: an nfet with a terminal on VPWR (the generator puts nfets between VGND and signal nets only).
.subckt wrong_rail_test A VGND VNB VPB VPWR Y
XMN Y A VPWR VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
