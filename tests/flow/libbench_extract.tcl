# libbench_extract.tcl -- the independent bench's own parasitic extraction (tests/flow/libbench_extract.py):
# cells read from their shipped GDS, one Magic session per chunk of cells.
# Env: LB_CELLS="a b ..."  LB_GDS=dir (<cell>.gds each)  LB_OUT=dir (per cell: dir/<cell>/)
#      LB_RES=result file: lines CELL <c> | C <path> | RC <path> | NODEVICE | ERROR <msg> | DONE
# Per cell, in LB_OUT/<cell>/:
#   <cell>.C.raw.spice   devices + every coupling and substrate capacitance (cthresh 0), no resistance
#   <cell>.RC.raw.spice  the same capacitance and the extresist resistance network of every net (rthresh 0);
#                        only for a cell with a device (extresist crashes Magic on a cell without one)
set res [open $::env(LB_RES) w]
proc emit {s} { global res; puts $res $s; flush $res }
set out [file normalize $::env(LB_OUT)]
set gds [file normalize $::env(LB_GDS)]
foreach c $::env(LB_CELLS) {
    emit "CELL $c"
    if {[catch {
        set d [file join $out $c]
        file mkdir $d
        gds read [file join $gds $c.gds]
        load $c -silent
        select top cell
        cd $d
        extract do local
        extract do capacitance
        extract do coupling
        extract no resistance
        extract all
        ext2spice init
        ext2spice cthresh 0
        ext2spice rthresh 0
        ext2spice subcircuit top on
        set cnet [file join $d $c.C.raw.spice]
        ext2spice -o $cnet
        emit "C $cnet"
        set f [open $cnet]
        set devices [regexp -line {^X} [read $f]]
        close $f
        if {$devices} {
            extract do resistance
            extract all
            # every net's network is kept at any tolerance from 0.01 to 1000 on these cells (measured)
            extresist tolerance 10
            extresist all
            ext2spice init
            ext2spice extresist on
            ext2spice cthresh 0
            ext2spice rthresh 0
            ext2spice subcircuit top on
            ext2spice -o [file join $d $c.RC.raw.spice]
            extract no resistance
            emit "RC [file join $d $c.RC.raw.spice]"
        } else {
            emit NODEVICE
        }
    } msg]} { emit "ERROR $msg" }
}
emit DONE
close $res
quit -noprompt
