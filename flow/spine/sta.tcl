# sta.tcl -- OpenSTA on a routed spine block (ORFS 6_final.v/.sdc/.spef), one corner.
# sta -no_init -no_splash -exit sta.tcl, environment: STA_LIBS STA_NETLIST STA_SDC STA_SPEF STA_TOP STA_OUT
# Writes STA_OUT, one "KEY value..." a line:
#   SINK pin arrival_max_rise arrival_min_rise arrival_max_fall arrival_min_fall   (ns; every register clock pin)
#   CLOCKCELL inst ref area                  (every buffer/inverter reached from a clock source through buffers/
#                                             inverters only: the tree, with CTS's dummy loads)
#   AREA design um2                          (every instance of the netlist that has a Liberty cell)
#   NOLIB count                              (instances without one: physical-only cells)
# and prints report_worst_slack (setup, hold), report_clock_skew -setup and report_power (default activities).
foreach l $::env(STA_LIBS) { read_liberty $l }
read_verilog $::env(STA_NETLIST)
link_design $::env(STA_TOP)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]
set f [open $::env(STA_OUT) w]
foreach p [all_registers -clock_pins] {
    puts $f "SINK [get_full_name $p] [get_property $p arrival_max_rise] [get_property $p arrival_min_rise]\
        [get_property $p arrival_max_fall] [get_property $p arrival_min_fall]"
}
# the clock tree: breadth first from each clock source through buffers and inverters
set seen [dict create]
set front {}
foreach c [all_clocks] { foreach s [get_property $c sources] { lappend front [get_nets -quiet [get_full_name $s]] } }
while {[llength $front]} {
    set next {}
    foreach net $front {
        if {$net eq "" || $net eq "NULL"} { continue }
        foreach load [get_pins -quiet -of_objects $net -filter "direction==input"] {
            set inst [get_cells -of_objects $load]
            set name [get_full_name $inst]
            if {[dict exists $seen $name]} { continue }
            if {[catch {set lc [get_lib_cells -of_objects $inst]}]} { continue }
            if {![get_property $lc is_buffer] && ![get_property $lc is_inverter]} { continue }
            dict set seen $name 1
            puts $f "CLOCKCELL $name [get_property $inst ref_name] [get_property $lc area]"
            foreach o [get_pins -of_objects $inst -filter "direction==output"] { lappend next [get_nets -quiet -of_objects $o] }
        }
    }
    set front $next
}
set area 0.0
set nolib 0
foreach inst [get_cells *] {
    if {[catch {set a [get_property [get_lib_cells -of_objects $inst] area]}]} { incr nolib ; continue }
    set area [expr {$area + $a}]
}
puts $f "AREA design $area"
puts $f "NOLIB $nolib"
close $f
# these print; run_spine.py reads them from the log
report_worst_slack -max -digits 6
report_worst_slack -min -digits 6
report_clock_skew -setup -digits 6
report_power -digits 6
puts "STA_DONE"
