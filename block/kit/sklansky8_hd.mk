include $(dir $(DESIGN_CONFIG))common.mk

export DESIGN_NAME = sklansky8_hd

# The generated netlist is placed as written, so synthesis is skipped.
export SYNTH_NETLIST_FILES = $(KIT_ROOT)/build/block/kit/sklansky8_hd.v
export VERILOG_FILES       = $(SYNTH_NETLIST_FILES)
