* stress__inv_32: solver stress case (not a library cell: no views, no Liberty). Y = !A, 2 x inv_16.
* Sizes from the library's inv_N stages (cells/), scaled; every W splits evenly into fingers on the grid.
.subckt stress__inv_32 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=21.24 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=25.65 l=0.15
.ends
