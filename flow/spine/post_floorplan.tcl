# post_floorplan.tcl -- ORFS POST_FLOORPLAN_TCL of the spine recipe (flow/spine/spine.mk).  With FLOORPLAN_DEF
# ORFS expects the DEF to hold the pins and skips its own pin placement (io_placement.tcl); the band DEF holds
# only the die and the rows, so the pins are placed here, once the tracks exist, on SPINE_PIN_LAYERS
# ("horizontal vertical": the platform's IO_PLACER_H IO_PLACER_V, which ORFS hides from the floorplan stage).
lassign $::env(SPINE_PIN_LAYERS) hor ver
log_cmd place_pins -hor_layers $hor -ver_layers $ver
