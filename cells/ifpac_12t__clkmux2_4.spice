* ifpac_12t__clkmux2_4: clock multiplexer, drive 4.  X = S ? A1 : A0
*
* Structure: an inverter makes SB from S; an AOI22 core, Y = !(A0 & SB | A1 & S) (pull-down: two series
*   pairs, data input beside Y; pull-up: the pair A0 || SB in series with A1 || S through pm); an output
*   inverter of drive 4, X = !Y.  L = 0.15; the widths are the device lines below.
* Sizing (tt, 25 C, 1.8 V, 50 ps input ramp, 80 fF load):
*   output inverter: n 2.655 / p 3.21, as in ifpac_12t__buf_4 (drive 4);
*   core: twice clkmux2_2's, series nfets 1.68, series pfets 1.3: each data path's tpLH and tpHL agree
*   within 5 % (A0: 196 / 206 ps, A1: 188 / 181 ps); the select path is not balanced (191 / 230 ps);
*   S inverter: the narrowest devices (n 0.42 / p 0.52).
.subckt ifpac_12t__clkmux2_4 A0 A1 S VGND VNB VPB VPWR X
XMNS SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPS SB S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XMNA0 Y A0 m0 VNB sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
XMNSB m0 SB VGND VNB sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
XMNA1 Y A1 m1 VNB sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
XMNS1 m1 S VGND VNB sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
XMPA0 pm A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
XMPSB pm SB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
XMPA1 Y A1 pm VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
XMPS1 Y S pm VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
XMNX X Y VGND VNB sky130_fd_pr__nfet_01v8 w=2.655 l=0.15
XMPX X Y VPWR VPB sky130_fd_pr__pfet_01v8 w=3.21 l=0.15
.ends
