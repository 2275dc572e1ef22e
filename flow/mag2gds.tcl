# mag2gds.tcl -- write Magic's GDS of NAME.mag (for XOR against our own GDS).
# Usage, one cell:
#   FLOW_MAGDIR=dir FLOW_CELL=NAME FLOW_GDSOUT=out.gds \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc mag2gds.tcl </dev/null
# Many cells in ONE Magic session (writes FLOW_GDSDIR/NAME.gds for each):
#   FLOW_MAGDIR=dir FLOW_CELLS="a b c" FLOW_GDSDIR=outdir magic ... mag2gds.tcl </dev/null
# Prints "MAG2GDS_OK <file>" per cell written, "MAG2GDS_ERROR <msg>" (batch: "MAG2GDS_ERROR <cell>: <msg>")
# per failure, and in batch mode "MAG2GDS_DONE" at the end.
proc mag2gds_one {cell gdsout} {
    set f [file join $::env(FLOW_MAGDIR) $cell.mag]
    # 'load' of an unknown name silently creates an empty cell: refuse it.
    if {![file exists $f]} { error "no such file: $f" }
    load $cell -silent
    select top cell
    gds write $gdsout
    if {![file exists $gdsout]} { error "gds write produced no $gdsout" }
}
if {[info exists ::env(FLOW_CELLS)]} {
    if {[catch {
        addpath $::env(FLOW_MAGDIR)
        set gdsdir [file normalize $::env(FLOW_GDSDIR)]
        file mkdir $gdsdir
    } msg]} {
        puts "MAG2GDS_ERROR $msg"
    } else {
        foreach c $::env(FLOW_CELLS) {
            set g [file join $gdsdir $c.gds]
            if {[catch {mag2gds_one $c $g} msg]} { puts "MAG2GDS_ERROR $c: $msg" } else { puts "MAG2GDS_OK $g" }
        }
        puts "MAG2GDS_DONE"
    }
} else {
    if {[catch {
        addpath $::env(FLOW_MAGDIR)
        mag2gds_one $::env(FLOW_CELL) $::env(FLOW_GDSOUT)
        puts "MAG2GDS_OK $::env(FLOW_GDSOUT)"
    } msg]} { puts "MAG2GDS_ERROR $msg" }
}
quit -noprompt
