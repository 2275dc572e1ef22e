* ifpac_12t__fill_8: filler, 8 site(s) = 3.68 um.  Rails, nwell and implants only; no devices.
.subckt ifpac_12t__fill_8 VGND VNB VPB VPWR
.ends
