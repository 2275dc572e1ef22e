# magic_drc.tcl -- Magic drc(full) on many cells in ONE Magic session.
# Usage (normally called by magic_drc.py):
#   FLOW_OUT=res.txt FLOW_GDS="a.gds b.gds" [FLOW_CELLS="a b"] \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic_drc.tcl </dev/null
#   FLOW_OUT=res.txt FLOW_MAGDIR=dir FLOW_CELLS="a b" magic ... magic_drc.tcl </dev/null
# Cells default to the GDS file stems. Writes to FLOW_OUT, one record per line:
#   CELL <name> | RULE <count> <why> | TOTAL <n> | ERROR <msg> ; then DONE.
# Optional FLOW_BOXES=N: after each RULE line, up to N lines "BOX x0 y0 x1 y1" (the error boxes, um, top frame).
# Magic has no 'clock' and may drop to its prompt on an uncaught error, so
# everything runs under catch and we always end with 'quit -noprompt'.
set out [open $::env(FLOW_OUT) w]
proc emit {s} { global out; puts $out $s; flush $out }
set cells {}
if {[info exists ::env(FLOW_CELLS)]} { set cells $::env(FLOW_CELLS) }
if {[info exists ::env(FLOW_GDS)]} {
    set auto [expr {[llength $cells] == 0}]
    foreach g $::env(FLOW_GDS) {
        if {[catch {gds read $g} msg]} { emit "ERROR gds read $g: $msg" }
        if {$auto} { lappend cells [file rootname [file tail $g]] }
    }
}
if {[info exists ::env(FLOW_MAGDIR)]} { addpath $::env(FLOW_MAGDIR) }
drc style drc(full)      ;# default style is drc(fast), which misses nwell.4/LU.*
drc euclidean on
set nbox 0
if {[info exists ::env(FLOW_BOXES)]} { set nbox $::env(FLOW_BOXES) }
set um [cif scale out]   ;# um per internal unit
foreach c $cells {
    emit "CELL $c"
    # 'load' of an unknown name silently creates an empty cell: refuse it.
    if {[info exists ::env(FLOW_MAGDIR)]} {
        set ok [file exists [file join $::env(FLOW_MAGDIR) $c.mag]]
    } else { set ok [expr {[lsearch -exact [cellname list allcells] $c] >= 0}] }
    if {!$ok} { emit "ERROR cell $c not found"; continue }
    if {[catch {
        load $c -silent
        select top cell
        drc check
        drc catchup
        foreach {why boxes} [drc listall why] {
            emit "RULE [llength $boxes] $why"
            foreach b [lrange $boxes 0 [expr {$nbox - 1}]] {
                emit "BOX [join [lmap v $b {format %.3f [expr {$v * $um}]}] { }]"
            }
        }
        emit "TOTAL [drc list count total]"
    } msg]} { emit "ERROR $msg" }
}
emit DONE
close $out
quit -noprompt
