# ORFS run of the hand-built clock tree (tests/cases/clock_tree.v) on the ifpac_12t platform, kept as written:
# the example of README "Keeping a structural tree as written" (and a check of it in tests/flow/test_spine.py).
#   make -C $FLOW_HOME DESIGN_CONFIG=<repo>/flow/block/keep_tree/config.mk WORK_HOME=<dir>
# REMOVE_ABC_BUFFERS=1 makes the floorplan stage remove every buffer it may (the harshest setting);
# KEEP_TREE=0 drops the floorplan hook (the test's control: the tree is then changed).
IFPAC_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../../..)
export PLATFORM = ifpac_12t
export PLATFORM_DIR = $(IFPAC_HOME)/platform/ifpac_12t
export DESIGN_NAME = clock_tree
export VERILOG_FILES = $(IFPAC_HOME)/tests/cases/clock_tree.v
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
export SDC_FILE = $(IFPAC_HOME)/flow/block/clock_tree.sdc
export CORE_UTILIZATION = 40
export REMOVE_ABC_BUFFERS ?= 1
KEEP_TREE ?= 1
ifeq ($(KEEP_TREE),1)
export PRE_FLOORPLAN_TCL = $(PLATFORM_DIR)/keep_tree.tcl
endif
export PRE_CTS_TCL = $(PLATFORM_DIR)/keep_tree_cts.tcl
