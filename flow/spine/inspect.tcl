# inspect.tcl -- facts about a routed spine block, and its power-aware netlist for LVS.
# openroad -exit -no_init inspect.tcl, environment: ODB (6_final.odb) PWR_V (output: write_verilog -include_pwr_gnd)
# Prints, one per line:
#   ROWS site count                     rows per site
#   MASTER name site count              instances per master
#   OFFSITE inst master row_site        an instance on a row of another site (must not happen)
#   BPIN net use layer count            block power pins (shapes of the special nets' BTerms)
#   DIE x0 y0 x1 y1 / CORE x0 y0 x1 y1  um
read_db $::env(ODB)
set block [ord::get_db_block]
set dbu [$block getDefUnits]
set rows {}
foreach r [$block getRows] {
    set s [[$r getSite] getName]
    dict incr rows $s
    set bb [$r getBBox]
    lappend rowlist [list [$bb yMin] [$bb yMax] $s]
}
dict for {s n} $rows { puts "ROWS $s $n" }
set masters {}
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    set site [$m getSite]
    set sname [expr {$site eq "NULL" ? "-" : [$site getName]}]
    dict incr masters "[$m getName] $sname"
    if {$sname eq "-"} { continue }
    set y [lindex [$inst getLocation] 1]
    foreach r $rowlist {
        lassign $r y0 y1 rs
        if {$y >= $y0 && $y < $y1 && $rs ne $sname} { puts "OFFSITE [$inst getName] [$m getName] $rs" }
    }
}
dict for {k n} $masters { puts "MASTER $k $n" }
foreach bt [$block getBTerms] {
    set net [$bt getNet]
    if {![$net isSpecial]} { continue }
    foreach bp [$bt getBPins] {
        foreach box [$bp getBoxes] { puts "BPIN [$net getName] [$bt getSigType] [[$box getTechLayer] getName] 1" }
    }
}
set d [$block getDieArea]
set c [$block getCoreArea]
puts [format "DIE %.3f %.3f %.3f %.3f" [expr {[$d xMin] / double($dbu)}] [expr {[$d yMin] / double($dbu)}] \
    [expr {[$d xMax] / double($dbu)}] [expr {[$d yMax] / double($dbu)}]]
puts [format "CORE %.3f %.3f %.3f %.3f" [expr {[$c xMin] / double($dbu)}] [expr {[$c yMin] / double($dbu)}] \
    [expr {[$c xMax] / double($dbu)}] [expr {[$c yMax] / double($dbu)}]]
write_verilog -include_pwr_gnd $::env(PWR_V)
puts "INSPECT_DONE"
