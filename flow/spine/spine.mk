# spine.mk -- ORFS recipe: a sky130_fd_sc_hd block whose clock tree is built from ifpac_12t clock cells
# placed in bands of ifpac_12t rows (4.08 um) between the hd rows (2.72 um).
#
# Use: a design config.mk sets DESIGN_NAME, VERILOG_FILES, SDC_FILE and SPINE_DIE, then includes this file:
#     include <ifpac repo>/flow/spine/spine.mk
# and runs ORFS as usual:  make -C $FLOW_HOME DESIGN_CONFIG=<that config.mk> WORK_HOME=<out>
# Every variable below is documented in README.md ("Clock spine in an hd block").  The repository must have
# been built (`make`): the cell GDS are build/cells/ifpac_12t__*.gds; LEF and Liberty are the committed views.

# Where the ifpac_12t repository is (this file's ../..).  Set it when this file is copied elsewhere.
ifeq ($(IFPAC_HOME),)
IFPAC_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../..)
endif
export IFPAC_HOME

# The block's own library: the kit platform, read in place from ORFS.
export PLATFORM = sky130hd

# ifpac = clock tree from ifpac_12t cells in bands; hd = the same flow with no bands and hd clock buffers
# (the comparison run).
export SPINE_CLOCK ?= ifpac

# ---- ifpac_12t views, added to the platform's (LEF, Liberty for synthesis/placement/CTS, GDS for the merge)
export IFPAC_LEF ?= $(IFPAC_HOME)/views/lef/ifpac_12t.lef
export IFPAC_LIB_DIR ?= $(IFPAC_HOME)/views/lib
export IFPAC_CELLS_DIR ?= $(IFPAC_HOME)/build/cells
ifeq ($(SPINE_CLOCK),ifpac)
export ADDITIONAL_LEFS += $(IFPAC_LEF)
export ADDITIONAL_LIBS += $(IFPAC_LIB_DIR)/ifpac_12t__tt_025C_1v80.lib
export ADDITIONAL_GDS += $(sort $(wildcard $(IFPAC_CELLS_DIR)/ifpac_12t__*.gds))
endif
# Synthesis, repair and resizing never pick an ifpac_12t cell (they would need a band row); CTS takes its
# cells by name from CTS_ARGS, which set_dont_use does not block.
export DONT_USE_CELLS += ifpac_12t__*

# ---- floorplan: hd rows with SPINE_BANDS bands of SPINE_BAND_ROWS ifpac_12t rows (flow/spine/bands.py),
# written just before ORFS reads it (PRE_FLOORPLAN_TCL).  SPINE_DIE "W H" in um, SPINE_MARGIN um.
export SPINE_MARGIN ?= 2
export SPINE_BAND_ROWS ?= 2
ifeq ($(SPINE_CLOCK),ifpac)
export SPINE_BANDS ?= 2
else
override SPINE_BANDS := 0
export SPINE_BANDS
endif
export SPINE_PYTHON ?= python3
export FLOORPLAN_DEF = $(RESULTS_DIR)/spine_floorplan.def
export PRE_FLOORPLAN_TCL ?= $(IFPAC_HOME)/flow/spine/pre_floorplan.tcl
# With FLOORPLAN_DEF, ORFS leaves pin placement to the DEF; the band DEF has none, so the pins are placed
# right after the floorplan (POST_FLOORPLAN_TCL).
export POST_FLOORPLAN_TCL ?= $(IFPAC_HOME)/flow/spine/post_floorplan.tcl
export SPINE_PIN_LAYERS = $(IO_PLACER_H) $(IO_PLACER_V)

# ---- taps of both libraries, each on rows of its own site (one tapcell call cannot do both)
export TAPCELL_TCL = $(IFPAC_HOME)/flow/spine/taps.tcl
export SPINE_TAPS ?= unithd sky130_fd_sc_hd__tapvpwrvgnd_1 14 ifpac_12t ifpac_12t__tap_1 13

# ---- fillers of both libraries (filler_placement puts each on rows of its site)
export FILL_CELLS = sky130_fd_sc_hd__fill_8 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1 \
                    $(if $(filter ifpac,$(SPINE_CLOCK)),ifpac_12t__fill_8 ifpac_12t__fill_4 ifpac_12t__fill_2 ifpac_12t__fill_1)

# ---- placement: improve_placement (DPO) stops on multi-height rows (DPL-0319); same setting in both runs
export ENABLE_DPO = 0

# ---- CTS: our clock buffers for the tree, our biggest one at the root; sinks are the hd flops
ifeq ($(SPINE_CLOCK),ifpac)
export SPINE_CTS_BUFS ?= ifpac_12t__clkbuf_4 ifpac_12t__clkbuf_8 ifpac_12t__clkbuf_16
export SPINE_CTS_ROOT ?= ifpac_12t__clkbuf_16
else
export SPINE_CTS_BUFS ?= sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__clkbuf_16
export SPINE_CTS_ROOT ?= sky130_fd_sc_hd__clkbuf_16
endif
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list {$(SPINE_CTS_BUFS)} -root_buf $(SPINE_CTS_ROOT)
