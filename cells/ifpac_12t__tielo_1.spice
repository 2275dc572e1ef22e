* ifpac_12t__tielo_1: tie-low cell.  LO = 0 (drives gate inputs only; no logic gate sees a rail directly).
*
* Diode-biased tie: XMP is diode-connected (gate = drain = net1) and holds net1 near VPWR, so the output
* nfet XMN (gate net1) is on and pulls LO to VGND.  No feedback loop, so no second stable state.
* Sizing (L = 0.15, one finger each, the shared gate column of one stage): XMN W 0.42, XMP W 0.42 (minimum).
* Swing: see reports/sizing.md (flow/sizing_bench.py, DC load of 1 uA and 10 uA from VPWR).
.subckt ifpac_12t__tielo_1 LO VGND VNB VPB VPWR
XMP net1 net1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN LO net1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
