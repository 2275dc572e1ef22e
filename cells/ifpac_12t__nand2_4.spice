* 2-input NAND, drive 4: series nfets (A beside the output), parallel pfets; n 2.5 um, p 3.0 um each
* (the kit's nand2_4 has hvt pull-ups: standard-Vt ones of less width give at least its Rdh).
.subckt ifpac_12t__nand2_4 A B VGND VNB VPB VPWR Y
XMNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=3.0 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=3.0 l=0.15
.ends
