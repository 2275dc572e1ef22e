# pre_floorplan.tcl -- ORFS PRE_FLOORPLAN_TCL of the spine recipe (flow/spine/spine.mk): writes the band
# floorplan (flow/spine/bands.py) to FLOORPLAN_DEF just before ORFS reads it, from SPINE_DIE, SPINE_MARGIN,
# SPINE_BANDS and SPINE_BAND_ROWS; the site sizes come from the tech LEF and the ifpac_12t LEF.
set cmd [list $::env(SPINE_PYTHON) $::env(IFPAC_HOME)/flow/spine/bands.py --die {*}$::env(SPINE_DIE) \
    --margin $::env(SPINE_MARGIN) --bands $::env(SPINE_BANDS) --band-rows $::env(SPINE_BAND_ROWS) \
    --design $::env(DESIGN_NAME) --lef $::env(TECH_LEF) --lef $::env(IFPAC_LEF) \
    --def $::env(FLOORPLAN_DEF) --summary [file rootname $::env(FLOORPLAN_DEF)].json]
puts [exec {*}$cmd]
