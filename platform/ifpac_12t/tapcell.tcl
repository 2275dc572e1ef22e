# Well taps for ifpac_12t.  Latch-up rules LU.2 / LU.3: every N-diff (P-diff) within 15.0 um of a P-tap (N-tap).
# tapcell places a checkerboard: in each row a tap every 2 x distance, alternate rows offset by distance.
# Mirrored row pairs share their pwell (or nwell), so every point of a well is within about
# distance + one row of a tap of that well: 13 um keeps that under 15 um with margin for the row height.
# The proof is Magic drc(full) (LU.2, LU.3, nwell.4) on the merged GDS of the routed block.
set tap_distance 13
if {[info exists ::env(TAP_DISTANCE)]} { set tap_distance $::env(TAP_DISTANCE) }
tapcell -distance $tap_distance -tapcell_master "$::env(TAP_CELL_NAME)"
