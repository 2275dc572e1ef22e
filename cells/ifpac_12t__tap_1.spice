* ifpac_12t__tap_1: well tap, 1 site (0.46 um).  Its ptap ties VNB (p-substrate/pwell) to VGND and its ntap
* ties VPB (nwell) to VPWR in the layout; the taps are not devices, so the schematic is empty.
* (The kit's sky130_fd_sc_hd__tapvpwrvgnd_1 has only VGND VPWR; ours keeps all four power pins like the
* other cells, so a power-aware netlist connects VPB/VNB to it.)  Place every <= 14 um (LU.2 / LU.3, 15 um).
.subckt ifpac_12t__tap_1 VGND VNB VPB VPWR
.ends
