* ifpac_12t__buf_1: buffer (two inverters), drive 1.  X = A
*
* Sizing: L = 0.15; the widths are the device lines below.  The generator splits each stage (n and p
*   on common gate columns) into equal fingers; the split and the measured drive are in reports/sizing.md.
* Kit sky130_fd_sc_hd__buf_1: stage 1 n 0.52 / p 0.79 um, output n 0.52 / p 0.79 um
*   (kit pfets are sky130_fd_pr__pfet_01v8_hvt; ours are the standard-Vt pfet_01v8, ~1.37x stronger per um at tt).
* Why:
*   nfets: the kit's total width + ~2 %, rounded up to an even split over the least finger count
*   (same device type as the kit, so equal W gives equal Rdl; the margin keeps Rdl strictly below).
*   pfets: 0.8 x the kit's width -- with svt instead of hvt that matches the kit's pull-up with
*   ~7-10 % margin; a full kit width would overdrive the pull-up by ~37 % and add input cap.
*   Stage 1 follows the kit's stage 1 the same way (it sets the intercept, not the output R).
.subckt ifpac_12t__buf_1 A VGND VNB VPB VPWR X
XMN1 net1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.535 l=0.15
XMP1 net1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.635 l=0.15
XMN2 X net1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XMP2 X net1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.635 l=0.15
.ends
