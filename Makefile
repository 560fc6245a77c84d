# sky130_bl_sc_t16 build. Every target writes under build/.

PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG   := signoff/sky130_bl_sc_t16.toml
PCELL    := signoff/pcell.toml

FUNCTIONS := $(notdir $(wildcard cells/*))
TECH      := tech/pcell.tcl tech/template.tcl tech/band.tcl tech/magic_run.tcl
STAMPS    := $(FUNCTIONS:%=build/gds/.%.done)

.PHONY: all gds lef extract test check clean
.DELETE_ON_ERROR:

all: gds lef extract

# LAYOUT
gds: $(STAMPS) build/pcell/.done

define draw_function
build/gds/.$(1).done: cells/$(1)/$(1).tcl $(TECH)
	@mkdir -p build/gds build/mag build/log
	MAGIC_SCRIPT=$$< $$(MAGIC) tech/magic_run.tcl </dev/null >build/log/gds_$(1).log 2>&1 \
	  || { tail -20 build/log/gds_$(1).log; exit 1; }
	@touch $$@
endef
$(foreach function,$(FUNCTIONS),$(eval $(call draw_function,$(function))))

build/pcell/.done: tests/cases/pcell/structures.tcl $(TECH)
	@mkdir -p build/pcell/gds build/log
	MAGIC_SCRIPT=$< $(MAGIC) tech/magic_run.tcl </dev/null >build/log/gds_pcell.log 2>&1 \
	  || { tail -20 build/log/gds_pcell.log; exit 1; }
	@touch $@

# ABSTRACTS
lef: build/lef/.done

build/lef/.done: $(STAMPS) tech/lef.tcl
	@mkdir -p build/lef build/log
	MAGIC_SCRIPT=tech/lef.tcl $(MAGIC) tech/magic_run.tcl </dev/null >build/log/lef.log 2>&1 \
	  || { tail -20 build/log/lef.log; exit 1; }
	@touch $@

# EXTRACTION
extract: build/extracted/.done

build/extracted/.done: $(STAMPS) $(CONFIG) $(wildcard cells/*/*.spice)
	signoff extract $(CONFIG)
	@touch $@

# TESTS
test:
	tclsh tests/run.tcl

check: all
	$(MAKE) test
	signoff run $(CONFIG)
	signoff run $(PCELL)
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
