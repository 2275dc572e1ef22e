# pnr.tcl -- place and route one block with OpenROAD on an ORFS-style platform (direct Tcl, no ORFS make).
# Run: openroad -exit -no_init -threads N pnr.tcl, with the platform's variables in the environment
# (flow/block/run_block.py sets them from the platform config.mk) plus:
#   DESIGN_V TOP OUT_DIR CORE_UTILIZATION CORE_MARGIN SDC_FILE THREADS
# Steps: floorplan on PLACE_SITE, tracks, taps, PDN, pins, global + detailed placement (no resizing,
# no buffering, NO CTS: the clock tree in the netlist is the design), decaps + fillers into every gap,
# global + detailed routing (MIN_ROUTING_LAYER and up), RC extraction (OpenRCX), outputs.
proc env_or {name default} { if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) } ; return $default }
proc stamp {msg} { puts "FLOWSTEP [format %.2f [expr {[clock milliseconds] / 1000.0}]] $msg" }
set out $::env(OUT_DIR)
set top $::env(TOP)

stamp start
read_lef $::env(TECH_LEF)
foreach l $::env(SC_LEF) { read_lef $l }
foreach l $::env(LIB_FILES) { read_liberty $l }
read_verilog $::env(DESIGN_V)
link_design $top
read_sdc $::env(SDC_FILE)
source $::env(SET_RC_TCL)

# ---- floorplan
initialize_floorplan -site $::env(PLACE_SITE) -utilization $::env(CORE_UTILIZATION) -aspect_ratio 1 \
    -core_space $::env(CORE_MARGIN)
source $::env(MAKE_TRACKS)
source $::env(TAPCELL_TCL)
source $::env(PDN_TCL)
pdngen
place_pins -hor_layers $::env(IO_PLACER_H) -ver_layers $::env(IO_PLACER_V)
stamp floorplan

# ---- placement (wirelength driven; the netlist is not changed)
global_placement -density $::env(PLACE_DENSITY)
detailed_placement
optimize_mirroring
check_placement -verbose
stamp place

# ---- decaps and fillers into every gap, before routing (the router then sees their rails)
set fill {}
foreach c [concat [env_or DECAP_CELLS ""] $::env(FILL_CELLS)] { lappend fill $c }
filler_placement $fill
global_connect            ;# the new decap/filler instances get their VPWR/VGND/VPB/VNB (rules from PDN_TCL)
check_placement -verbose
stamp fill

# ---- routing
source $::env(FASTROUTE_TCL)
global_route -congestion_report_file $out/congestion.rpt
set_thread_count $::env(THREADS)
detailed_route -output_drc $out/droute_drc.rpt -verbose 0   ;# layers from set_routing_layers (FASTROUTE_TCL)
puts "ROUTE_VIOLATIONS [detailed_route_num_drvs]"
stamp route

# ---- outputs
write_def $out/$top.def
write_db $out/$top.odb
write_verilog $out/$top.v
write_verilog -include_pwr_gnd $out/${top}_pwr.v
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $out/$top.spef
stamp extract

# ---- areas (um^2) for the report
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set block [ord::get_db_block]
set die [$block getDieArea]
set core [$block getCoreArea]
set cell_area 0.0 ; set logic_area 0.0 ; set n 0
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    set a [expr {double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
    set cell_area [expr {$cell_area + $a}]
    set cls [$m getType]
    if {$cls eq "CORE" || $cls eq "CORE_TIEHIGH" || $cls eq "CORE_TIELOW"} {
        set nm [$m getName]
        if {![regexp {decap} $nm]} { set logic_area [expr {$logic_area + $a}] ; incr n }
    }
}
puts [format "AREA die %.3f core %.3f core_w %.3f core_h %.3f all_cells %.3f logic_cells %.3f logic_count %d" \
    [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}] [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}] \
    [expr {double([$core dx]) / $dbu}] [expr {double([$core dy]) / $dbu}] $cell_area $logic_area $n]
stamp done
