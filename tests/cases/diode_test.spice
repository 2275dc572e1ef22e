* Unit-test schematic: an antenna diode of 0.5 x 1.0 um (area 0.5 um^2, perimeter 3 um), plain um units.
.subckt diode_test DIODE VGND VNB VPB VPWR
XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=0.5 pj=3
.ends
