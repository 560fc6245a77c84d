include $(dir $(DESIGN_CONFIG))common.mk

export DESIGN_NAME   = sklansky8_rtl
export VERILOG_FILES = $(KIT_ROOT)/block/kit/sklansky8_rtl.v

# The flow reads the period from the SDC only when it is a literal.
export ABC_CLOCK_PERIOD_IN_PS = 2000

# The platform's adder map turns the sum into a ripple of fa and ha cells,
# which ABC then cannot restructure, so it is left out, as in the flow's own
# sky130hd example.
export ADDER_MAP_FILE :=
