* 2-input NAND, drive 2: series nfets (A beside the output), parallel pfets; n 1.25 um, p 1.5 um each
* (the kit's nand2_2 has hvt pull-ups: standard-Vt ones of less width give at least its Rdh).
.subckt ifpac_12t__nand2_2 A B VGND VNB VPB VPWR Y
XMNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=1.25 l=0.15
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=1.25 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
.ends
