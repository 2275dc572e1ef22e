# magic_extract.tcl -- extract many cells in ONE Magic session and write LVS netlists.
# Usage (normally via magic_extract.py):
#   FLOW_OUT=res.txt FLOW_SPICEDIR=out FLOW_EXTDIR=scratch FLOW_GDS="a.gds b.gds" [FLOW_CELLS="a b"] \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic_extract.tcl </dev/null
#   (or FLOW_MAGDIR=dir FLOW_CELLS="a b" instead of FLOW_GDS)
# Per cell: load, 'extract all', 'ext2spice lvs', write $FLOW_SPICEDIR/NAME.spice.
# .ext files go to FLOW_EXTDIR via 'extract path' AND cd: without 'extract path', a cell
# loaded from a .mag is extracted next to its .mag file (pollutes the input dir).
# FLOW_OUT records: CELL <name> | SPICE <path> | ERROR <msg> ; then DONE.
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
set spdir [file normalize $::env(FLOW_SPICEDIR)]
set extdir [file normalize $::env(FLOW_EXTDIR)]
file mkdir $spdir $extdir
cd $extdir
extract path $extdir
foreach c $cells {
    emit "CELL $c"
    if {[info exists ::env(FLOW_MAGDIR)]} {
        set ok [file exists [file join $::env(FLOW_MAGDIR) $c.mag]]
    } else { set ok [expr {[lsearch -exact [cellname list allcells] $c] >= 0}] }
    if {!$ok} { emit "ERROR cell $c not found"; continue }
    if {[catch {
        load $c -silent
        select top cell
        extract all
        ext2spice lvs
        ext2spice -o [file join $spdir $c.spice]
        emit "SPICE [file join $spdir $c.spice]"
    } msg]} { emit "ERROR $msg" }
}
emit DONE
close $out
quit -noprompt
