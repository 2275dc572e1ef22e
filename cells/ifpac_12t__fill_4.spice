* ifpac_12t__fill_4: filler, 4 site(s) = 1.84 um.  Rails, nwell and implants only; no devices.
.subckt ifpac_12t__fill_4 VGND VNB VPB VPWR
.ends
