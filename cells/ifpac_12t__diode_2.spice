* ifpac_12t__diode_2: antenna diode, 2 sites.  An n+ diffusion in the pwell (cathode DIODE) over the grounded
* pwell (anode VNB): sky130_fd_pr__diode_pw2nd_05v5.  OpenROAD's repair_antennas puts it beside a gate whose
* net collects too much metal; in normal operation it is reverse biased (0 <= V(DIODE) <= VPWR).
*
* Sizing: the junction is 0.60 x 1.20 um (area 0.72 um^2, perimeter 3.6 um), 1.7 x the kit's diode_2
*   (0.63 x 0.69 um = 0.4347 um^2) in the same 2 sites: the 12-track row has the height for it, and a bigger
*   ANTENNADIFFAREA lets one diode protect a longer net.  The generator takes area and perimeter from this
*   line and places the 0.60 um side across the row (the narrowest cell).
* Units as in the kit's netlists and Magic's extraction (the diode model scales them): area in 1e-12 um^2,
*   perim in 1e-6 um.
.subckt ifpac_12t__diode_2 DIODE VGND VNB VPB VPWR
XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=7.2e+11 perim=3.6e+06
.ends
