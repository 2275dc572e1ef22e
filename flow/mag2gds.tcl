# mag2gds.tcl -- write Magic's GDS of NAME.mag (for XOR against our own GDS).
# Usage: FLOW_MAGDIR=dir FLOW_CELL=NAME FLOW_GDSOUT=out.gds \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc mag2gds.tcl </dev/null
# Prints "MAG2GDS_OK <file>" on success, "MAG2GDS_ERROR <msg>" otherwise.
if {[catch {
    set f [file join $::env(FLOW_MAGDIR) $::env(FLOW_CELL).mag]
    if {![file exists $f]} { error "no such file: $f" }
    addpath $::env(FLOW_MAGDIR)
    load $::env(FLOW_CELL) -silent
    select top cell
    gds write $::env(FLOW_GDSOUT)
    puts "MAG2GDS_OK $::env(FLOW_GDSOUT)"
} msg]} { puts "MAG2GDS_ERROR $msg" }
quit -noprompt
