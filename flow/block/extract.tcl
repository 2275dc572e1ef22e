# extract.tcl -- Magic LVS extraction of a routed block's merged GDS (devices and connectivity only).
# BLOCK_GDS BLOCK_TOP BLOCK_SPICE BLOCK_WORK; run with the kit magicrc, stdin from /dev/null.
set work [file normalize $::env(BLOCK_WORK)]
file mkdir $work
cd $work
gds flatglob *VIA*
gds flatglob *via*
gds read $::env(BLOCK_GDS)
load $::env(BLOCK_TOP) -silent
select top cell
extract path $work
extract no capacitance
extract no resistance
extract no coupling
extract all
ext2spice lvs
ext2spice -o $::env(BLOCK_SPICE)
puts "EXTRACT_DONE"
quit -noprompt
