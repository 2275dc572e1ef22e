* ifpac_12t__clkbuf_4: clock buffer (two inverters, balanced rise/fall), drive 4.  X = A
*
* Sizing: L = 0.15; the widths are the device lines below.  The generator splits each stage (n and p
*   on common gate columns) into equal fingers; the split and the measured drive are in reports/sizing.md.
* Kit sky130_fd_sc_hd__clkbuf_4: stage 1 n 0.42 / p 1 um, output n 1.68 / p 4 um
*   (kit pfets are sky130_fd_pr__pfet_01v8_hvt; ours are the standard-Vt pfet_01v8, ~1.37x stronger per um at tt).
* Why:
*   nfets: the kit's widths + ~2 % (Rdl).  pfets: p/n = 2.4 in both stages (2.38 for XMP2 of
*   clkbuf_16, so it splits into 10 fingers of 1.64): the ratio at which the buffer's output
*   tpLH and tpHL agree best (p/n 2.8 gave 2-5 %, 2.4 gives <= 3.3 %); Rdh stays well below the kit's.
.subckt ifpac_12t__clkbuf_4 A VGND VNB VPB VPWR X
XMN1 net1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.43 l=0.15
XMP1 net1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.035 l=0.15
XMN2 X net1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.8 l=0.15
XMP2 X net1 VPWR VPB sky130_fd_pr__pfet_01v8 w=4.14 l=0.15
.ends
