* ifpac_12t__decap_4: decoupling capacitor, 4 sites (1.84 um).
*
* One pfet MOS capacitor: gate = VGND, source/drain = VPWR (bulk VPB), so its channel is in strong
* inversion and its gate capacitance sits between VPWR and VGND.  The gate reaches VGND through a li1
* strip dropped from the VGND rail across the empty n row (the generator's single-stage decap).
* Sizing: W 1.72 (one finger, the tallest p finger the row holds), L 1.04: the longest gate whose
*   diffusion (0.53 + L) plus half difftap.3 on each side fits 4 sites; the generator proves the width.
* Capacitance: see reports/sizing.md (flow/sizing_bench.py, small-signal VPWR-VGND).
.subckt ifpac_12t__decap_4 VGND VNB VPB VPWR
XMP VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.72 l=1.04
.ends
