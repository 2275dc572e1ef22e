* 2-input AND, drive 4: a NAND2 (n 0.8 um in series, p 0.65 um) into an inverter of drive 4
* (n0: the NAND output).
.subckt ifpac_12t__and2_4 A B VGND VNB VPB VPWR X
XMNA n0 A n1 VNB sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XMPA n0 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMPB n0 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMN2 X n0 VGND VNB sky130_fd_pr__nfet_01v8 w=2.655 l=0.15
XMP2 X n0 VPWR VPB sky130_fd_pr__pfet_01v8 w=3.21 l=0.15
.ends
