* ifpac_12t__tiehi_1: tie-high cell.  HI = 1 (drives gate inputs only; no logic gate sees a rail directly).
*
* Diode-biased tie: XMN is diode-connected (gate = drain = net1) and holds net1 near VGND (it conducts
* whenever net1 rises above its threshold), so the output pfet XMP (gate net1) is on and pulls HI to VPWR.
* There is no feedback loop, so there is no second stable state to start in.
* Sizing (L = 0.15, one finger each, the shared gate column of one stage): XMN W 0.42 (minimum), XMP W 0.6 (keeps HI within 150 mV of VPWR at 10 uA).
* Swing: see reports/sizing.md (flow/sizing_bench.py, DC load of 1 uA and 10 uA to VGND).
.subckt ifpac_12t__tiehi_1 HI VGND VNB VPB VPWR
XMN net1 net1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP HI net1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
.ends
