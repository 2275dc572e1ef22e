# ORFS's own gcd, read in place from $(FLOW_HOME)/designs/src/gcd (RTL) and designs/sky130hd/gcd (SDC),
# with its clock spine in ifpac_12t bands (flow/spine/spine.mk).  Run: make spine-gcd (or see README).
export DESIGN_NAME = gcd
export VERILOG_FILES = $(FLOW_HOME)/designs/src/gcd/gcd.v
export SDC_FILE = $(FLOW_HOME)/designs/sky130hd/gcd/constraint.sdc
# As ORFS's sky130hd/gcd config: adders degrade gcd.
export ADDER_MAP_FILE :=
export TNS_END_PERCENT = 100
# 90 x 90 um die with two bands of 2 ifpac_12t rows: the hd rows keep about ORFS's own gcd utilisation
# (40 % of a 78 x 78 um die) once the bands are taken out, and no flop is more than ~20 um from a band.
export SPINE_DIE ?= 90 90
export SPINE_BANDS ?= 2
# 35 flops: x4 and x8 clock buffers, an x8 at the root, in both variants (the recipe's x16 buffers are for
# large trees; here they only add clock power).
ifeq ($(SPINE_CLOCK),hd)
export SPINE_CTS_BUFS ?= sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8
export SPINE_CTS_ROOT ?= sky130_fd_sc_hd__clkbuf_8
else
export SPINE_CTS_BUFS ?= ifpac_12t__clkbuf_4 ifpac_12t__clkbuf_8
export SPINE_CTS_ROOT ?= ifpac_12t__clkbuf_8
endif
# make test budget: no timing repair after CTS and after global routing (ORFS's 1.1 ns clock cannot be met;
# its repair loops take minutes and only resize hd logic, the same in both variants).
export SKIP_CTS_REPAIR_TIMING ?= 1
export SKIP_INCREMENTAL_REPAIR ?= 1
include $(dir $(lastword $(MAKEFILE_LIST)))../../spine.mk
