* A two-input NAND for the cell generator's unit tests: a series nfet stack with an inner node.
.subckt nand2_test A B VGND VNB VPB VPWR Y
XMNA Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMNB mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
