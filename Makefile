# sky130_bl_sc_t16 build. Every target but copy-views writes under build/.

PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG   := signoff/sky130_bl_sc_t16.toml
PCELL    := signoff/pcell.toml
ABUT     := $(sort $(wildcard signoff/abut/*.toml))

FUNCTIONS := $(notdir $(wildcard cells/*))
TECH      := tech/pcell.tcl tech/template.tcl tech/band.tcl tech/magic_run.tcl
STAMPS    := $(FUNCTIONS:%=build/gds/.%.done)

LIBRARY   := sky130_bl_sc_t16
MODELS    := $(wildcard cells/*/$(LIBRARY)__*.v)
CELLS     := $(basename $(notdir $(MODELS)))
CORNERS   := tt ss ff ff_hot
LIB_tt    := build/lib/$(LIBRARY)__tt_025C_1v80.lib
LIB_ss    := build/lib/$(LIBRARY)__ss_100C_1v60.lib
LIB_ff    := build/lib/$(LIBRARY)__ff_n40C_1v95.lib
LIB_ff_hot := build/lib/$(LIBRARY)__ff_100C_1v95.lib
LIBS      := $(foreach corner,$(CORNERS),$(LIB_$(corner)))
# The characteriser's own scripts. The checks of its tables are left out,
# so a change to a check does not characterise every cell again.
CHAR      := $(filter-out char/liberty.tcl char/libread.tcl char/specify.tcl char/checks.tcl char/pulse_check.tcl char/flop_check.tcl char/load_check.tcl char/step_check.tcl,$(wildcard char/*.tcl))

.PHONY: all gds lef extract lib verilog study copy-views test pulse-check flop-check load-check step-check check clean
.DELETE_ON_ERROR:

all: gds lef extract lib verilog block study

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

# CHARACTERISATION
# The tap is run too: char.tcl writes its result without ngspice, and the
# Liberty file must list it.
lib: $(LIBS)

define characterise
# The stamp stands for the netlist, which signoff extract writes before it,
# so an unchanged extraction never reruns a characterisation.
build/char/$(1)/$(2)/$(2).tcl: build/extracted/.done $(CHAR)
	@mkdir -p build/char/$(1)/$(2) build/log
	tclsh char/char.tcl $(2) $(1) build/char/$(1)/$(2) >build/log/char_$(1)_$(2).log 2>&1 \
	  || { tail -20 build/log/char_$(1)_$(2).log; exit 1; }
endef
$(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),$(eval $(call characterise,$(corner),$(cell)))))

# Every library states the dynamic flop's lowest clock frequency from the
# worst of all corners, and each output's max_capacitance as the least of
# all corners, so each one waits for every cell's run at every corner.
RETENTION_CELLS := $(LIBRARY)__dff_tspc_2
RETENTION       := $(foreach corner,$(CORNERS),$(foreach cell,$(RETENTION_CELLS),build/char/$(corner)/$(cell)/$(cell).tcl))
LIMITS          := $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),build/char/$(corner)/$(cell)/$(cell).tcl))

define liberty
$(LIB_$(1)): $(LIMITS) char/liberty.tcl $(CELLS:%=lef/%.lef)
	@mkdir -p build/lib
	tclsh char/liberty.tcl $(RETENTION:%=-retention %) $(LIMITS:%=-limits %) $(1) $$@ \
	  $(foreach cell,$(CELLS),build/char/$(1)/$(cell)/$(cell).tcl)
endef
$(foreach corner,$(CORNERS),$(eval $(call liberty,$(corner))))

# VERILOG WITH SPECIFY DELAYS
verilog: build/verilog/.done

build/verilog/.done: $(LIB_tt) char/specify.tcl char/libread.tcl $(MODELS)
	@mkdir -p build/verilog
	tclsh char/specify.tcl $(LIB_tt) build/verilog $(MODELS)
	@touch $@

# STUDY
# Logical-effort sweeps at tt and the FO4 benches at every corner. Both
# documents are written into doc/ and name the commit they were made on.
STUDY_CELLS   := inv_1 inv_2 inv_4 buf_4 buf_8 gray_aoi_2 gray_oai_2 black_aoi_2 black_oai_2 pg_2 xor2_2 xnor2_2
BALANCE_CELLS := $(STUDY_CELLS) dff_tspc_2
SWEEPS        := $(STUDY_CELLS:%=build/study/sweep/$(LIBRARY)__%.tcl)
BALANCES      := $(foreach corner,$(CORNERS),$(BALANCE_CELLS:%=build/study/balance/%_$(corner).tcl))

study: doc/logical_effort.md doc/balance.md

build/study/sweep/%.tcl: build/extracted/.done study/sweep.tcl study/fit.tcl $(CHAR)
	@mkdir -p build/study/sweep build/log
	tclsh study/sweep.tcl $* tt build/study/sweep >build/log/sweep_$*.log 2>&1 \
	  || { tail -20 build/log/sweep_$*.log; exit 1; }

# The note also reads the tt Liberty file, the extracted netlists and the saved
# earlier sweep in study/before, and the hand check runs ngspice on inv_1
doc/logical_effort.md: $(SWEEPS) $(wildcard study/before/*.tcl) study/before/README.md study/effort.tcl study/hand.tcl study/common.tcl $(LIB_tt) build/extracted/.done $(CHAR) char/libread.tcl
	tclsh study/effort.tcl build/study/sweep $@ study/before

define balance_run
build/study/balance/$(1)_$(2).tcl: build/extracted/.done benches/fo4_$(1).sp study/balance.tcl study/common.tcl $(CHAR)
	@mkdir -p build/study/balance build/log
	tclsh study/balance.tcl run $(1) $(2) build/study/balance >build/log/balance_$(1)_$(2).log 2>&1 \
	  || { tail -20 build/log/balance_$(1)_$(2).log; exit 1; }
endef
$(foreach corner,$(CORNERS),$(foreach cell,$(BALANCE_CELLS),$(eval $(call balance_run,$(cell),$(corner)))))

doc/balance.md: $(BALANCES) study/common.tcl signoff/sky130_bl_sc_t16.limits.toml
	tclsh study/balance.tcl report build/study/balance $@

# SIZING STUDY
# Not part of all: each variant of the prefix cells is drawn, extracted and
# run at four corners, about six CPU-minutes for every eight variants.
SIZING      := build/sizing
SIZING_JOBS ?= $(shell nproc)

.PHONY: sizing
sizing: build/extracted/.done
	rm -rf $(SIZING)
	@mkdir -p $(SIZING)
	tclsh study/sizing.tcl list gray | xargs -P $(SIZING_JOBS) -L 1 tclsh study/sizing.tcl variant $(SIZING)
	tclsh study/sizing.tcl list black $(SIZING) | xargs -P $(SIZING_JOBS) -L 1 tclsh study/sizing.tcl variant $(SIZING)
	tclsh study/sizing.tcl report $(SIZING) doc/sizing.md

# Copies the built Liberty and Verilog views into the committed lib/ and verilog/
copy-views: lib verilog
	@mkdir -p lib verilog
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# PULSE-WIDTH CHECK
# signoff does not simulate min_pulse_width, so tests/cases/char/mpw_check.sp
# runs on the extracted flop at every corner, and each Liberty width must
# fail at 0.9 times and capture at 1.1 times
PULSE_CHECKS := $(CORNERS:%=build/pulse_check/%.txt)

pulse-check: $(PULSE_CHECKS)

define pulse_check
build/pulse_check/$(1).txt: $(LIB_$(1)) build/extracted/.done char/pulse_check.tcl char/checks.tcl $(CHAR) char/libread.tcl char/liberty.tcl tests/cases/char/mpw_check.sp
	@mkdir -p build/pulse_check/$(1)
	tclsh char/pulse_check.tcl $(LIB_$(1)) build/pulse_check/$(1) >$$@.part || { cat $$@.part; exit 1; }
	mv $$@.part $$@
endef
$(foreach corner,$(CORNERS),$(eval $(call pulse_check,$(corner))))

# CLOCKED FLOP CHECK
# char/flop_check.tcl runs the extracted flop from a clocked start, with no
# forced node, and sets its CLK to Q, setup and hold beside the committed
# Liberty entries at every corner
FLOP_CHECKS := $(CORNERS:%=build/flop_check/%.txt)
COMMITTED_tt     := lib/$(LIBRARY)__tt_025C_1v80.lib
COMMITTED_ss     := lib/$(LIBRARY)__ss_100C_1v60.lib
COMMITTED_ff     := lib/$(LIBRARY)__ff_n40C_1v95.lib
COMMITTED_ff_hot := lib/$(LIBRARY)__ff_100C_1v95.lib

flop-check: $(FLOP_CHECKS)

define flop_check
build/flop_check/$(1).txt: $(COMMITTED_$(1)) build/extracted/.done char/flop_check.tcl char/checks.tcl $(CHAR) char/libread.tcl char/liberty.tcl
	@mkdir -p build/flop_check/$(1)
	tclsh char/flop_check.tcl $(COMMITTED_$(1)) build/flop_check/$(1) >$$@.part || { cat $$@.part; exit 1; }
	mv $$@.part $$@
endef
$(foreach corner,$(CORNERS),$(eval $(call flop_check,$(corner))))

# LOAD CHECK
# char/load_check.tcl runs each conditional arc of pg_2's H with GN and PN at
# the least grid load and at their max_capacitance, and every delay and
# transition must stay within 5% or 2 ps of the committed Liberty entry
LOAD_CHECKS := $(CORNERS:%=build/load_check/%.txt)

load-check: $(LOAD_CHECKS)

define load_check
build/load_check/$(1).txt: $(COMMITTED_$(1)) build/extracted/.done char/load_check.tcl char/checks.tcl $(CHAR) char/libread.tcl char/liberty.tcl
	@mkdir -p build/load_check/$(1)
	tclsh char/load_check.tcl $(COMMITTED_$(1)) $(LIBRARY)__pg_2 H build/load_check/$(1) >$$@.part || { cat $$@.part; exit 1; }
	mv $$@.part $$@
endef
$(foreach corner,$(CORNERS),$(eval $(call load_check,$(corner))))

# STEP CHECK
# char/step_check.tcl characterises a one-stage and a two-stage cell at the
# ends of the index with the characteriser's largest step and with one ten
# times finer, and every delay and transition must agree within 5% or 2 ps
STEP_CELLS  := inv_4 buf_8
STEP_CHECKS := $(foreach corner,$(CORNERS),$(STEP_CELLS:%=build/step_check/%_$(corner).txt))

step-check: $(STEP_CHECKS)

define step_check
build/step_check/$(1)_$(2).txt: build/extracted/.done char/step_check.tcl char/checks.tcl $(CHAR) char/libread.tcl char/liberty.tcl
	@mkdir -p build/step_check
	tclsh char/step_check.tcl $(LIBRARY)__$(1) $(2) build/step_check/$(1)_$(2) >$$@.part || { cat $$@.part; exit 1; }
	mv $$@.part $$@
endef
$(foreach corner,$(CORNERS),$(foreach cell,$(STEP_CELLS),$(eval $(call step_check,$(cell),$(corner)))))

# TESTS
test:
	tclsh tests/run.tcl

check: all
	$(MAKE) test
	$(MAKE) pulse-check flop-check load-check step-check
	@cat $(PULSE_CHECKS)
	@grep -c holds $(FLOP_CHECKS) $(LOAD_CHECKS) $(STEP_CHECKS)
	signoff run $(CONFIG)
	signoff run $(PCELL)
	for config in $(ABUT); do signoff run $$config --only abutment || exit 1; done
	tclsh block/simulate.tcl routed $(BLOCK_RESULTS)/6_final.v $(BLOCK_DESIGN) 8
	$(MAKE) worst-path
	@cat build/path/tt.txt
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

# BLOCK
# ORFS is run from its own work folder, so nothing is written under FLOW_HOME,
# and with one job, because its own rules race under make -j.
FLOW_HOME      ?= /opt/orfs/flow
KIT_PLATFORM   := $(FLOW_HOME)/platforms/sky130hd
BLOCK_DESIGN   := sklansky8
BLOCK_NETLIST  := build/block/$(BLOCK_DESIGN).v build/block/$(BLOCK_DESIGN)_network.v
BLOCK_WORK     := build/block/flow
BLOCK_RESULTS  := $(BLOCK_WORK)/results/$(LIBRARY)/$(BLOCK_DESIGN)/base
BLOCK_COPIES   := build/block/3_place.odb build/block/6_final.odb build/block/6_final.gds
PLATFORM_OWN   := config.mk pdn.tcl tapcell.tcl make_tracks.tcl
PLATFORM_KIT   := setRC.tcl fastroute.tcl rcx_patterns.rules sky130hd.lyt sky130hd.lyp
ORFS           := $(MAKE) -j1 -C $(BLOCK_WORK) -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) \
                  DESIGN_CONFIG=$(CURDIR)/block/flow/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_WORK)

.PHONY: block platform

block: $(BLOCK_COPIES)

platform: build/platform/.done

# The polarity inverters are sized from the tt Liberty file that the flow
# reads as well.
$(BLOCK_NETLIST) build/block/kit/$(BLOCK_DESIGN)_hd.v &: block/prefix.tcl char/libread.tcl block/$(BLOCK_DESIGN).graph $(LIB_tt)
	@mkdir -p build/block
	tclsh block/prefix.tcl -liberty $(LIB_tt) block/$(BLOCK_DESIGN).graph build/block
	tclsh block/prefix.tcl -kit sky130_fd_sc_hd -liberty $(LIB_tt) block/$(BLOCK_DESIGN).graph build/block

# The kit's technology LEF, RC and KLayout files are copied at run time and
# never committed.
build/platform/.done: $(PLATFORM_OWN:%=block/platform/%) block/platform/merge_lef.tcl \
                      $(STAMPS) $(LIBS) lef/$(LIBRARY).site.lef $(CELLS:%=lef/%.lef)
	rm -rf build/platform
	mkdir -p build/platform/lef build/platform/lib build/platform/gds build/platform/drc
	cp $(PLATFORM_OWN:%=block/platform/%) build/platform/
	cp $(PLATFORM_KIT:%=$(KIT_PLATFORM)/%) build/platform/
	cp $(KIT_PLATFORM)/lef/sky130_fd_sc_hd.tlef build/platform/lef/
	cp $(KIT_PLATFORM)/drc/sky130hd.lydrc build/platform/drc/
	tclsh block/platform/merge_lef.tcl build/platform/lef/$(LIBRARY)_merged.lef \
	  lef/$(LIBRARY).site.lef $(CELLS:%=lef/%.lef)
	cp $(CELLS:%=build/gds/%.gds) build/platform/gds/
	cp $(LIBS) build/platform/lib/
	@touch $@

# Every run starts from an empty work folder, because ORFS does not see a
# change of the design's config.mk.
$(BLOCK_COPIES:build/block/%=$(BLOCK_RESULTS)/%) &: build/platform/.done $(BLOCK_NETLIST) block/flow/config.mk block/flow/constraint.sdc
	rm -rf $(BLOCK_WORK)
	mkdir -p $(BLOCK_WORK) build/log
	$(ORFS) finish >build/log/block.log 2>&1 || { tail -30 build/log/block.log; exit 1; }

$(BLOCK_COPIES): build/block/%: $(BLOCK_RESULTS)/%
	cp $< $@

# KIT COMPARISON
# Not part of all or check. The behavioural adder and the generated Sklansky
# of the kit's own cells are placed and routed on the flow's sky130hd
# platform, each from an empty work folder, simulated over every input in
# their routed netlists, and set beside our routed block at tt and ss.
KIT_DESIGNS     := sklansky8_rtl sklansky8_hd
KIT_LIB         := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
COMPARE_CORNERS := tt ss
KIT_LIB_tt      := $(KIT_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_LIB_ss      := $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
OWN_LIB_tt      := lib/$(LIBRARY)__tt_025C_1v80.lib
OWN_LIB_ss      := lib/$(LIBRARY)__ss_100C_1v60.lib
KIT_RESULTS      = build/kit/$(1)/results/sky130hd/$(1)/base
COMPARE_REPORTS := $(foreach corner,$(COMPARE_CORNERS),$(foreach design,$(BLOCK_DESIGN) $(KIT_DESIGNS),build/compare/$(design)_$(corner).txt))

.PHONY: compare

compare: build/compare/table.md

define kit_flow
$(call KIT_RESULTS,$(1))/6_final.odb: block/kit/$(1).mk block/kit/common.mk block/kit/constraint.sdc $(2)
	rm -rf build/kit/$(1)
	mkdir -p build/kit/$(1) build/log
	$$(MAKE) -j1 -C build/kit/$(1) -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) PDK_ROOT=$(PDK_ROOT) \
	  DESIGN_CONFIG=$(CURDIR)/block/kit/$(1).mk WORK_HOME=$(CURDIR)/build/kit/$(1) finish \
	  >build/log/kit_$(1).log 2>&1 || { tail -30 build/log/kit_$(1).log; exit 1; }
	tclsh block/simulate.tcl routed $(call KIT_RESULTS,$(1))/6_final.v $(1) 8 -folder build/kit/$(1)/sim
endef
$(eval $(call kit_flow,sklansky8_rtl,block/kit/sklansky8_rtl.v))
$(eval $(call kit_flow,sklansky8_hd,build/block/kit/$(BLOCK_DESIGN)_hd.v))

define compare_run
build/compare/$(1)_$(2).txt: $(3)/6_final.odb $(4) block/compare.tcl
	@mkdir -p build/compare build/log
	COMPARE_DESIGN=$(1) COMPARE_CORNER=$(2) COMPARE_RESULTS=$(3) COMPARE_LIBERTY=$(4) COMPARE_OUTPUT=$$@ \
	  openroad -exit -no_init block/compare.tcl >build/log/compare_$(1)_$(2).log 2>&1 \
	  || { tail -20 build/log/compare_$(1)_$(2).log; exit 1; }
endef
$(foreach corner,$(COMPARE_CORNERS),$(eval $(call compare_run,$(BLOCK_DESIGN),$(corner),$(BLOCK_RESULTS),$(OWN_LIB_$(corner)))))
$(foreach corner,$(COMPARE_CORNERS),$(foreach design,$(KIT_DESIGNS),\
  $(eval $(call compare_run,$(design),$(corner),$(call KIT_RESULTS,$(design)),$(KIT_LIB_$(corner))))))

build/compare/table.md: $(COMPARE_REPORTS) block/compare_table.tcl
	tclsh block/compare_table.tcl $@ $(COMPARE_REPORTS)

# WORST PATH
# OpenSTA's worst register-to-register path at tt beside one ngspice run of
# the same chain of extracted cells, about 10 s
.PHONY: worst-path
worst-path: build/path/tt.txt

build/path/tt.txt: $(BLOCK_RESULTS)/6_final.odb build/extracted/.done lib/$(LIBRARY)__tt_025C_1v80.lib \
                   block/path.tcl block/path_sta.tcl char/checks.tcl $(CHAR) char/libread.tcl char/liberty.tcl
	@mkdir -p build/path
	tclsh block/path.tcl -results $(BLOCK_RESULTS) -liberty lib/$(LIBRARY)__tt_025C_1v80.lib \
	  -netlists build/extracted -folder build/path/tt >$@.part || { cat $@.part; exit 1; }
	mv $@.part $@
