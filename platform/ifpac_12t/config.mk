# OpenROAD-flow-scripts platform for ifpac_12t: SKY130 12-track cells, row 4.08 um, SITE ifpac_12t 0.46 x 4.08.
# Use from ORFS:   make -C $FLOW_HOME PLATFORM_DIR=<repo>/platform/ifpac_12t PLATFORM=ifpac_12t DESIGN_CONFIG=...
# The block flow (flow/block/run_block.py) reads these same variables (through flow/block/printvars.mk).
# Nothing is copied: the kit tech LEF, the hd .lyt template and the RCX rules are read in place; our
# cells come from the repository (views/) and from the generator's output (build/cells).
#
# IFPAC_HOME: the ifpac_12t repository (views/, build/cells, cells/).  Inside the repository it is found from
# this folder (platform/ifpac_12t -> ../..); when the platform folder is copied elsewhere, set it:
#   make -C $FLOW_HOME PLATFORM_DIR=<copy> IFPAC_HOME=<repo> ...
export PLATFORM ?= ifpac_12t
export PROCESS = 130

ifeq ($(IFPAC_HOME),)
IFPAC_HOME := $(abspath $(PLATFORM_DIR)/../..)
endif
ifeq ($(wildcard $(IFPAC_HOME)/views/lef/ifpac_12t.lef),)
$(error ifpac_12t platform: no views/lef/ifpac_12t.lef under IFPAC_HOME=$(IFPAC_HOME); set IFPAC_HOME to the ifpac_12t repository)
endif
export IFPAC_HOME
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

#-----------------------------------------------------
# Tech/Libs
#-----------------------------------------------------
# Kit tech LEF (layers, vias, rules). Its SITE unithd is unused; our SITE ifpac_12t is in SC_LEF.
export TECH_LEF = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
# Cell LEF: the committed view, which the block flow routes with too (a pin moved in it fails the block).
# IFPAC_LEF may point elsewhere; the block flow does that only for its fault control (a damaged copy).
export IFPAC_LEF ?= $(IFPAC_HOME)/views/lef/ifpac_12t.lef
export SC_LEF = $(IFPAC_LEF)

# Liberty: views/lib (characterised). IFPAC_LIB_DIR may point elsewhere (e.g. a provisional stand-in in build/).
export IFPAC_LIB_DIR ?= $(IFPAC_HOME)/views/lib
export LIB_FILES = $(IFPAC_LIB_DIR)/ifpac_12t__tt_025C_1v80.lib $(ADDITIONAL_LIBS)
# Corners for signoff STA (the block flow): name=liberty.  The kit's main corners carry the names and conditions
# of its sky130_fd_sc_hd Liberty files, so a block mixing both libraries signs off at one set of PVT names.
IFPAC_CORNERS := tt_025C_1v80 tt_100C_1v80 ss_125C_1v62 ss_100C_1v60 ss_n40C_1v60 ss_n40C_1v62 ff_n40C_1v98 \
                 ff_100C_1v95 ff_n40C_1v95
export IFPAC_STA_CORNERS = $(foreach c,$(IFPAC_CORNERS),$(c)=$(IFPAC_LIB_DIR)/ifpac_12t__$(c).lib)

# Cell layouts written by the generator (make cells).
export IFPAC_CELLS_DIR ?= $(IFPAC_HOME)/build/cells
export GDS_FILES = $(sort $(wildcard $(IFPAC_CELLS_DIR)/ifpac_12t__*.gds)) $(ADDITIONAL_GDS)
# Transistor-level references for LVS: the library's SPICE/CDL netlist (tap/fill are empty subckts there), and
# the Verilog models with power pins (a user's LVS of a block reads the cells as black boxes with their supplies).
export CDL_FILE = $(IFPAC_HOME)/views/spice/ifpac_12t.spice
export IFPAC_SPICE_FILES = $(CDL_FILE)
export IFPAC_PP_VERILOG = $(IFPAC_HOME)/views/verilog/ifpac_12t.pp.v

export DONT_USE_CELLS += ifpac_12t__tap_1 ifpac_12t__fill_1 ifpac_12t__fill_2 ifpac_12t__fill_4 ifpac_12t__fill_8 \
                         ifpac_12t__decap_4 ifpac_12t__decap_8

# Filler cells (every gap must be filled: our nwell overhangs the cell edge, a gap gives nwell.2a).
export FILL_CELLS ?= ifpac_12t__fill_8 ifpac_12t__fill_4 ifpac_12t__fill_2 ifpac_12t__fill_1
# Decaps, placed into the gaps before the fillers (block flow).
export DECAP_CELLS ?= ifpac_12t__decap_8 ifpac_12t__decap_4

#-----------------------------------------------------
# Yosys
#-----------------------------------------------------
export TIEHI_CELL_AND_PORT = ifpac_12t__tiehi_1 HI
export TIELO_CELL_AND_PORT = ifpac_12t__tielo_1 LO
export MIN_BUF_CELL_AND_PORTS = ifpac_12t__buf_4 A X
export ABC_DRIVER_CELL = ifpac_12t__buf_1
export ABC_LOAD_IN_FF = 5
# The library has no flops, latches, clock gates or adders: no map files.

#-----------------------------------------------------
# Floorplan
#-----------------------------------------------------
export PLACE_SITE = ifpac_12t
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export MAKE_TRACKS ?= $(PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl

# Well taps: ifpac_12t__tap_1 (ptap + ntap); see tapcell.tcl for the distance and the latch-up rule.
export TAP_CELL_NAME = ifpac_12t__tap_1
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export MACRO_PLACE_HALO ?= 40 40

#-----------------------------------------------------
# Place
#-----------------------------------------------------
export PLACE_DENSITY ?= 0.60

#-----------------------------------------------------
# Route
#-----------------------------------------------------
# Signals on met1 and above, never li1: filler/tap li1 rails (see the toolchain notes, section 6).
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
export SET_RC_TCL ?= $(PLATFORM_DIR)/setRC.tcl

#-----------------------------------------------------
# Signoff views
#-----------------------------------------------------
# KLayout tech: the hd .lyt is the template (same layers, same lefdef map); ORFS (and the block flow) write
# the run-time .lyt with our LEF files into their own output directory.
export KLAYOUT_TECH_FILE = $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt
export KLAYOUT_LAYER_PROPERTIES = $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyp
export RCX_RULES = $(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules

export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1
export REMOVE_CELLS_FOR_LEC = ifpac_12t__tap_* ifpac_12t__fill_* ifpac_12t__decap_*
