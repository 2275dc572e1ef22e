* stress__chain3_16: solver stress case (not a library cell: no views, no Liberty). Y = !A, three inverters: inv_1, inv_4, inv_16.
* Sizes from the library's inv_N stages (cells/), scaled; every W splits evenly into fingers on the grid.
.subckt stress__chain3_16 A VGND VNB VPB VPWR Y
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.665 l=0.15
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.8 l=0.15
XMN2 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=2.655 l=0.15
XMP2 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=3.21 l=0.15
XMN3 Y n2 VGND VNB sky130_fd_pr__nfet_01v8 w=10.62 l=0.15
XMP3 Y n2 VPWR VPB sky130_fd_pr__pfet_01v8 w=12.825 l=0.15
.ends
