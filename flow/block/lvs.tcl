# lvs.tcl -- netgen LVS of a routed block: Magic extraction vs OpenROAD's power-aware Verilog.
# netgen -batch source lvs.tcl, with LVS_LAYOUT LVS_REF_CELLS LVS_VERILOG LVS_TOP LVS_OUT in the environment.
# LVS_REF_CELLS: transistor subckts of every cell (tap/fill: empty subckts) = the Verilog's leaf cells.
set l [readnet spice $::env(LVS_LAYOUT)]
set r [readnet spice $::env(LVS_REF_CELLS)]
readnet verilog $::env(LVS_VERILOG) $r
lvs "$l $::env(LVS_TOP)" "$r $::env(LVS_TOP)" $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl \
    $::env(LVS_OUT) -json
