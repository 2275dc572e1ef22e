* 2-input AND, drive 2: a NAND2 (n 0.5 um in series, p 0.42 um) into an inverter of drive 2
* (n0: the NAND output).
.subckt ifpac_12t__and2_2 A B VGND VNB VPB VPWR X
XMNA n0 A n1 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMPA n0 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPB n0 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN2 X n0 VGND VNB sky130_fd_pr__nfet_01v8 w=1.33 l=0.15
XMP2 X n0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.6 l=0.15
.ends
