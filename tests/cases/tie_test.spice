* A diode-biased tie-high cell for the cell generator's unit tests.
.subckt tie_test HI VGND VNB VPB VPWR
XMN net1 net1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP HI net1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
.ends
