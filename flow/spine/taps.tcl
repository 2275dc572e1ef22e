# taps.tcl -- well taps for a floorplan whose rows have different sites (hd rows and ifpac_12t bands).
# ORFS TAPCELL_TCL (or source it after the rows exist).  `tapcell` cannot do this: it takes one master, and a
# second call removes the taps of the first.  Here every row gets the tap of its own site, placed as tapcell
# places them: a checkerboard, a tap every 2 x distance in a row, neighbouring rows offset by distance
# (row parity counted over the whole stack, so an hd row and the band row it touches are offset too).
# Environment:
#   SPINE_TAPS   site master distance_um, repeated; e.g.
#                "unithd sky130_fd_sc_hd__tapvpwrvgnd_1 14 ifpac_12t ifpac_12t__tap_1 13"
#                (latch-up LU.2/LU.3: every diffusion within 15 um of a tap of its well; see
#                platform/ifpac_12t/tapcell.tcl for why 13 um on a 4.08 um row).
# A row whose site has no entry is an error (a tapless row fails nwell.4 / LU.3 in Magic).
set block [ord::get_db_block]
set spec $::env(SPINE_TAPS)
if {[llength $spec] % 3 != 0 || [llength $spec] == 0} { error "SPINE_TAPS must be 'site master distance' triples, got '$spec'" }
set dbu [$block getDefUnits]
set taps [dict create]
foreach {site name dist} $spec { dict set taps $site [list $name [expr {round($dist * $dbu)}]] }
# the master of a site, checked on first use (a triple whose site has no row needs no LEF)
proc tap_master {name site} {
    set m [[ord::get_db] findMaster $name]
    if {$m eq "NULL"} { error "SPINE_TAPS: tap master $name is not in the loaded LEF" }
    if {[[$m getSite] getName] ne $site} { error "SPINE_TAPS: $name sits on site [[$m getSite] getName], not $site" }
    return $m
}
# rows bottom to top: the checkerboard parity is the row's place in the stack
set rows {}
foreach r [$block getRows] { lappend rows [list [lindex [$r getOrigin] 1] $r] }
set rows [lsort -integer -index 0 $rows]
set n 0
set i 0
foreach yr $rows {
    set row [lindex $yr 1]
    set site [[$row getSite] getName]
    if {![dict exists $taps $site]} { error "row [$row getName] has site $site, which SPINE_TAPS does not name" }
    lassign [dict get $taps $site] name dist
    set m [tap_master $name $site]
    set sw [[$row getSite] getWidth]
    set bb [$row getBBox]
    set x0 [$bb xMin]
    set x1 [$bb xMax]
    set y [$bb yMin]
    set w [$m getWidth]
    # distances snapped down to whole sites
    set step [expr {(2 * $dist / $sw) * $sw}]
    set off [expr {($i % 2) ? ($dist / $sw) * $sw : 0}]
    for {set x [expr {$x0 + $off}]} {$x + $w <= $x1} {incr x $step} {
        set inst [odb::dbInst_create $block $m "TAP_${site}_$n"]
        $inst setOrient [$row getOrient]
        $inst setLocation $x $y
        $inst setPlacementStatus FIRM
        incr n
    }
    incr i
}
puts "Inserted $n tapcells in [llength $rows] rows (sites: [dict keys $taps])"
