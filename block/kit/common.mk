ifeq ($(PDK_ROOT),)
  $(error PDK_ROOT is not set)
endif

KIT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))../..)
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM = sky130hd
export SDC_FILE = $(KIT_ROOT)/block/kit/constraint.sdc

# TIMING CORNERS
# The platform reads only its tt file. Our block repairs with all four
# corners loaded, so the kit's own files of the same corners are named here.
export CORNERS          = tt ss ff ff_hot
export TT_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib
export SS_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FF_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export FF_HOT_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# FLOORPLAN
# Our block's netlist fills 49% of its core at floorplan (2930 of 6006 um2),
# so the kit designs start at the same utilisation, with our block's margins.
export CORE_UTILIZATION  = 49
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 5.44 5.44 4.6 4.6

# PLACE AND ROUTE
export GPL_TIMING_DRIVEN = 0
export DONT_BUFFER_PORTS = 1
export TNS_END_PERCENT   = 100
export OR_SEED           = 1
