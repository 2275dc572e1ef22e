* ifpac_12t__decap_8: decoupling capacitor, 8 sites (3.68 um).
*
* One pfet MOS capacitor: gate = VGND, source/drain = VPWR (bulk VPB), so its channel is in strong
* inversion and its gate capacitance sits between VPWR and VGND.  The gate reaches VGND through a li1
* strip dropped from the VGND rail across the empty n row (the generator's single-stage decap).
* Sizing: W 1.72 (one finger, the tallest p finger the row holds), L 2.88: the longest gate whose
*   diffusion (0.53 + L) plus half difftap.3 on each side fits 8 sites; the generator proves the width.
* Capacitance: see reports/sizing.md (flow/sizing_bench.py, small-signal VPWR-VGND).
.subckt ifpac_12t__decap_8 VGND VNB VPB VPWR
XMP VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.72 l=2.88
.ends
