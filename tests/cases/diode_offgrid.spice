* Unit-test schematic: a diode whose area is no rectangle on the 0.005 um grid (must be rejected).
.subckt diode_offgrid DIODE VGND VNB VPB VPWR
XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=0.50001 pj=3
.ends
