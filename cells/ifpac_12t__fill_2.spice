* ifpac_12t__fill_2: filler, 2 site(s) = 0.92 um.  Rails, nwell and implants only; no devices.
.subckt ifpac_12t__fill_2 VGND VNB VPB VPWR
.ends
