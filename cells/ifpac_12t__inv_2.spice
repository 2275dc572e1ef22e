* ifpac_12t__inv_2: inverter, drive 2.  Y = !A
*
* Sizing: L = 0.15; the widths are the device lines below.  The generator splits each stage (n and p
*   on common gate columns) into equal fingers; the split and the measured drive are in reports/sizing.md.
* Kit sky130_fd_sc_hd__inv_2: n 1.3 / p 2 um
*   (kit pfets are sky130_fd_pr__pfet_01v8_hvt; ours are the standard-Vt pfet_01v8, ~1.37x stronger per um at tt).
* Why:
*   nfets: the kit's total width + ~2 %, rounded up to an even split over the least finger count
*   (same device type as the kit, so equal W gives equal Rdl; the margin keeps Rdl strictly below).
*   pfets: 0.8 x the kit's width -- with svt instead of hvt that matches the kit's pull-up with
*   ~7-10 % margin; a full kit width would overdrive the pull-up by ~37 % and add input cap.
.subckt ifpac_12t__inv_2 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.33 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.6 l=0.15
.ends
