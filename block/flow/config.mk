BLOCK_ROOT := $(abspath $(dir $(DESIGN_CONFIG))../..)

export DESIGN_NAME  = sklansky8
export PLATFORM     = sky130_bl_sc_t16
export PLATFORM_DIR = $(BLOCK_ROOT)/build/platform

# NETLIST
# The generated netlist is placed as written, so synthesis is skipped.
export SYNTH_NETLIST_FILES = $(BLOCK_ROOT)/build/block/sklansky8.v \
                             $(BLOCK_ROOT)/build/block/sklansky8_network.v
export VERILOG_FILES       = $(SYNTH_NETLIST_FILES)
export SDC_FILE            = $(BLOCK_ROOT)/block/flow/constraint.sdc

# FLOORPLAN
# 200 sites by 12 rows, with the core corner on the track grid.
export DIE_AREA  = 0 0 101.2 76.16
export CORE_AREA = 4.6 5.44 96.6 70.72

# PLACE AND ROUTE
# Timing-driven placement starts with remove_buffers, and port buffering adds
# its own, so both are off to keep the clock root and port buffers as drawn.
export GPL_TIMING_DRIVEN = 0
export DONT_BUFFER_PORTS = 1
export TNS_END_PERCENT   = 100
export OR_SEED           = 1
