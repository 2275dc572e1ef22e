# Layer RC for ifpac_12t.  The metal stack is the kit's (same tech LEF as hd), so the per-layer R and C are the
# kit platform's, read in place from ORFS (platforms/sky130hd/setRC.tcl: set_layer_rc for li1..met5 and the
# vias, correlated by ORFS; set_wire_rc -signal met1, -clock met3).  Nothing is copied into the repository.
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
