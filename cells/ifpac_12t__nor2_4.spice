* 2-input NOR, drive 4: parallel nfets, series pfets (A beside the output); n 2.61 um, p 3.06 um each
* (the kit's nor2_4 has hvt pull-ups: standard-Vt ones of less width give at least its Rdh).
.subckt ifpac_12t__nor2_4 A B VGND VNB VPB VPWR Y
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.61 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=2.61 l=0.15
XMPA Y A p1 VPB sky130_fd_pr__pfet_01v8 w=3.06 l=0.15
XMPB p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=3.06 l=0.15
.ends
