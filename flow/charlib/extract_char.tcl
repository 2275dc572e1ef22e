# extract_char.tcl -- parasitic extraction for characterisation, many cells in ONE Magic session.
# Env: CHAR_CELLS="a b ..."  CHAR_OUT=dir (per cell: dir/<cell>/)  CHAR_RC=0|1
#      CHAR_MAGDIR=dir (load <cell>.mag)  or  CHAR_GDS=file.gds (gds read, cells by name)
#      CHAR_RC_SKIP="x y" cells that get no RC netlist (no devices: extresist crashes Magic on them)
#      CHAR_RES=result file: lines CELL <c> | C <path> | RC <path> | ERROR <msg> | DONE
# Per cell, in CHAR_OUT/<cell>/:
#   <cell>.pexC.raw.spice   devices + every coupling/ground C (ext2spice cthresh 0), no R
#   <cell>.pexRC.raw.spice  (CHAR_RC=1) extresist RC network (tolerance 10) + C (cthresh 0, rthresh 0)
set res [open $::env(CHAR_RES) w]
proc emit {s} { global res; puts $res $s; flush $res }
set out [file normalize $::env(CHAR_OUT)]
set rc [expr {[info exists ::env(CHAR_RC)] && $::env(CHAR_RC)}]
set rcskip {}
if {[info exists ::env(CHAR_RC_SKIP)]} { set rcskip $::env(CHAR_RC_SKIP) }
if {[info exists ::env(CHAR_GDS)]} {
    gds flatglob *VIA*
    gds read $::env(CHAR_GDS)
}
if {[info exists ::env(CHAR_MAGDIR)]} { addpath [file normalize $::env(CHAR_MAGDIR)] }
foreach c $::env(CHAR_CELLS) {
    emit "CELL $c"
    if {[catch {
        set d [file join $out $c]
        file mkdir [file join $d C] [file join $d RC]
        load $c -silent
        select top cell
        cd [file join $d C]
        extract path [file join $d C]
        extract do local
        extract do capacitance
        extract do coupling
        extract no resistance
        extract all
        ext2spice init
        ext2spice cthresh 0
        ext2spice rthresh 0
        ext2spice subcircuit top on
        ext2spice -o [file join $d $c.pexC.raw.spice]
        emit "C [file join $d $c.pexC.raw.spice]"
        if {$rc && [lsearch -exact $rcskip $c] < 0} {
            cd [file join $d RC]
            extract path [file join $d RC]
            extract do resistance
            extract all
            extresist tolerance 10
            extresist all
            ext2spice init
            ext2spice extresist on
            ext2spice cthresh 0
            ext2spice rthresh 0
            ext2spice subcircuit top on
            ext2spice -o [file join $d $c.pexRC.raw.spice]
            extract no resistance
            emit "RC [file join $d $c.pexRC.raw.spice]"
        }
    } msg]} { emit "ERROR $msg" }
}
emit DONE
close $res
quit -noprompt
