* bad input: the antenna diode naming a junction model the generator does not draw (the kit's p+ diode in the
* nwell, sky130_fd_pr__diode_pd2nw_05v5, where the generator draws diode_pw2nd_05v5).
.subckt ifpac_12t__diode_2 DIODE VGND VNB VPB VPWR
XD0 DIODE VPB sky130_fd_pr__diode_pd2nw_05v5 area=7.2e+11 perim=3.6e+06
.ends
