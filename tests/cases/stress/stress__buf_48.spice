* stress__buf_48: solver stress case (not a library cell: no views, no Liberty). X = A, 3 x buf_16 in both stages.
* Sizes from the library's inv_N stages (cells/), scaled; every W splits evenly into fingers on the grid.
.subckt stress__buf_48 A VGND VNB VPB VPWR X
XMN1 net1 A VGND VNB sky130_fd_pr__nfet_01v8 w=11.94 l=0.15
XMP1 net1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=14.4 l=0.15
XMN2 X net1 VGND VNB sky130_fd_pr__nfet_01v8 w=31.86 l=0.15
XMP2 X net1 VPWR VPB sky130_fd_pr__pfet_01v8 w=38.475 l=0.15
.ends
