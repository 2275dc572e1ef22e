* ifpac_12t__fill_1: filler, 1 site(s) = 0.46 um.  Rails, nwell and implants only; no devices.
.subckt ifpac_12t__fill_1 VGND VNB VPB VPWR
.ends
