export PROCESS = 130

# TECHNOLOGY AND CELLS
export TECH_LEF  = $(PLATFORM_DIR)/lef/sky130_fd_sc_hd.tlef
export SC_LEF    = $(PLATFORM_DIR)/lef/sky130_bl_sc_t16_merged.lef
export LIB_FILES = $(PLATFORM_DIR)/lib/sky130_bl_sc_t16__tt_025C_1v80.lib \
                   $(ADDITIONAL_LIBS)

# TIMING CORNERS
# With CORNERS set, OpenROAD reads CORNER_LIB_FILES for each corner in place
# of LIB_FILES, and repair works on all of them at once. ss is the slowest
# corner for setup, while ff and ff_hot are each the fastest on some hold
# paths, so none can be left out.
export CORNERS          = tt ss ff ff_hot
export TT_LIB_FILES     = $(PLATFORM_DIR)/lib/sky130_bl_sc_t16__tt_025C_1v80.lib
export SS_LIB_FILES     = $(PLATFORM_DIR)/lib/sky130_bl_sc_t16__ss_100C_1v60.lib
export FF_LIB_FILES     = $(PLATFORM_DIR)/lib/sky130_bl_sc_t16__ff_n40C_1v95.lib
export FF_HOT_LIB_FILES = $(PLATFORM_DIR)/lib/sky130_bl_sc_t16__ff_100C_1v95.lib
export GDS_FILES = $(wildcard $(PLATFORM_DIR)/gds/*.gds) \
                   $(ADDITIONAL_GDS)

# No cell is kept from the resizer, but ORFS reads the variable in every stage.
export DONT_USE_CELLS ?=

export FILL_CELLS ?= sky130_bl_sc_t16__fill_1 sky130_bl_sc_t16__fill_2 \
                     sky130_bl_sc_t16__fill_4 sky130_bl_sc_t16__fill_8

# CONSTANTS AND BUFFERS
export TIEHI_CELL_AND_PORT    = sky130_bl_sc_t16__tie_1 HI
export TIELO_CELL_AND_PORT    = sky130_bl_sc_t16__tie_1 LO
export MIN_BUF_CELL_AND_PORTS = sky130_bl_sc_t16__buf_4 A X

export CTS_BUF_LIST ?= sky130_bl_sc_t16__buf_4 sky130_bl_sc_t16__buf_8

# FLOORPLAN
export PLACE_SITE    = unit_t16
export IO_PLACER_H  ?= met3
export IO_PLACER_V  ?= met2
export MAKE_TRACKS  ?= $(PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL      ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = sky130_bl_sc_t16__tap_1
export TAPCELL_TCL  ?= $(PLATFORM_DIR)/tapcell.tcl

# PLACE
export PLACE_DENSITY ?= 0.60

# ROUTE
export MIN_ROUTING_LAYER     ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER     ?= met5
export FASTROUTE_TCL         ?= $(PLATFORM_DIR)/fastroute.tcl
export RCX_RULES              = $(PLATFORM_DIR)/rcx_patterns.rules

# IR DROP
export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER     ?= met1

# GDS AND DRC
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sky130hd.lyt
export KLAYOUT_DRC_FILE  = $(PLATFORM_DIR)/drc/sky130hd.lydrc
