# keep_tree.tcl -- ORFS PRE_FLOORPLAN_TCL that keeps a structural netlist (a hand-built clock tree) as written.
# Before the floorplan stage runs eliminate_dead_logic and remove_buffers / repair_timing (unbuffering), every
# instance matching KEEP_TREE_CELLS (a glob; default every instance) and every net on them is set dont_touch;
# the flag is stored in the database, so global-route repair and the rest of the flow leave them alone too.
# CTS would still rebuild the tree: set PRE_CTS_TCL to keep_tree_cts.tcl as well.  With SYNTH_NETLIST_FILES
# (yosys skipped) the netlist reaches OpenROAD as written.  README: "Keeping a structural tree as written".
set pattern [expr {[info exists ::env(KEEP_TREE_CELLS)] && $::env(KEEP_TREE_CELLS) ne "" ? $::env(KEEP_TREE_CELLS) : "*"}]
set cells [get_cells $pattern]
set_dont_touch $cells
set_dont_touch [get_nets -of_objects [get_pins -of_objects $cells]]
puts "keep_tree: dont_touch on [llength $cells] instances matching '$pattern' and their nets"
