# keep_tree_cts.tcl -- ORFS PRE_CTS_TCL that leaves a hand-built clock tree alone.  ORFS's CTS stage always
# calls repair_clock_inverters and clock_tree_synthesis, and TritonCTS traces through the buffers of an existing
# tree and rebuilds it (on a tree whose leaves drive ports it stops with a crash).  The hook is sourced in the
# same interpreter just before them, so it replaces both commands, for this stage only, by a logged no-op; the
# rest of the stage (placement legalisation, timing repair, which dont_touch restricts) runs as usual.
foreach cmd {clock_tree_synthesis repair_clock_inverters} {
    proc $cmd {args} [list puts "keep_tree: $cmd skipped, the clock tree is kept as written"]
}
