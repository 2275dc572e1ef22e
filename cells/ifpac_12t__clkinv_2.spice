* ifpac_12t__clkinv_2: clock inverter (balanced rise/fall), drive 2.  Y = !A
*
* Sizing: L = 0.15; the widths are the device lines below.  The generator splits each stage (n and p
*   on common gate columns) into equal fingers; the split and the measured drive are in reports/sizing.md.
* Kit sky130_fd_sc_hd__clkinv_2: n 0.84 / p 3 um
*   (kit pfets are sky130_fd_pr__pfet_01v8_hvt; ours are the standard-Vt pfet_01v8, ~1.37x stronger per um at tt).
* Why:
*   nfet: the kit's width + ~12 %: split into the fingers the row needs, narrow fingers pull down a little
*   weaker, and the extra width restores the rise/fall balance of the fingered (as-drawn) cell.
*   pfet: p/n about 2.6, the ratio at which tpLH and tpHL agree within the 10 % bound (reports/sizing.md).
.subckt ifpac_12t__clkinv_2 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.94 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.41 l=0.15
.ends
