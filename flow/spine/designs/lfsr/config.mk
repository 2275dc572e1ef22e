# The large spine design: tests/cases/spine_lfsr.v, 16 LFSR lanes with pipelined accumulators (1056 hd flops,
# about 74000 um^2 of hd cells after synthesis), its clock spine in several ifpac_12t bands
# (flow/spine/spine.mk).  Run: make spine-large.
export DESIGN_NAME = spine_lfsr
export VERILOG_FILES = $(IFPAC_HOME)/tests/cases/spine_lfsr.v
export SDC_FILE = $(IFPAC_HOME)/tests/cases/spine_lfsr.sdc
# 420 x 420 um die (hd rows about 45 % full: at 330 um they were 70 % full and global routing of the spine
# variant ran out of room), six bands of 2 ifpac_12t rows (a band every ~68 um: a clock buffer moves at most
# ~34 um to reach one).
export SPINE_DIE ?= 420 420
export SPINE_BANDS ?= 6
# Run time: no timing repair after CTS and after global routing (the same in both variants).
export SKIP_CTS_REPAIR_TIMING ?= 1
export SKIP_INCREMENTAL_REPAIR ?= 1
include $(dir $(lastword $(MAKEFILE_LIST)))../../spine.mk
