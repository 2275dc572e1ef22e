* A two-input NAND of drive 4 for the cell generator's unit tests: series nfets of two fingers each, so
* that the inner node sits in three contact columns (interleaved: n1 A Y A n1 B VGND B n1) and needs met1.
.subckt nand2_wide_test A B VGND VNB VPB VPWR Y
XMNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=3.0 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=3.0 l=0.15
.ends
