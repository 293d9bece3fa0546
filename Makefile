# ----------------------------------------------------------------------------
# Makefile : builds, signs off and tests the opshift_hd views
# ----------------------------------------------------------------------------

SHELL     := /bin/bash
MAGIC_RC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORNERS   := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
TYPICAL   := build/views/lib/opshift_hd__tt_025C_1v80.lib
JOBS      ?= $(shell nproc)
ALL_CELLS := $(shell tclsh tcl/sizes.tcl)
DRAWN     := $(shell tclsh tcl/sizes.tcl drawn)
CELL      ?=
POLYMORPHIC := $(filter opshift_hd__nornand2_%,$(DRAWN))
LATCHES   := $(filter opshift_hd__sdlxtn_%,$(DRAWN))
PICTURED  := $(filter opshift_hd__nornand2_% opshift_hd__sdlxtn_%,$(DRAWN))
KIT_CELLS := sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1
CONFIG    := signoff/opshift_hd.toml
RECIPES   := $(wildcard cells/*/*.tcl) cells/sizes.tcl tcl/sizes.tcl tcl/layout.tcl tcl/build_layout.tcl
LIBS      := $(CORNERS:%=build/views/lib/opshift_hd__%.lib)
VIEWS     := cdl lef lib verilog

.PHONY: all layout cdl extract lib verilog views signoff calibrate datasheets ramp compare study spread glitch sdlatch_study test check clean
.DELETE_ON_ERROR:

all: layout cdl extract lib verilog

# ---------------------------------------------------------------------------
# Layout and abstract
# ---------------------------------------------------------------------------

layout: $(patsubst %,build/gds/%.gds,$(or $(CELL),$(DRAWN)))

build/gds/%.gds: $(RECIPES)
	@mkdir -p build/log
	CELL=$* magic -dnull -noconsole -rcfile $(MAGIC_RC) tcl/build_layout.tcl > build/log/layout_$*.log 2>&1 \
	    || { tail -5 build/log/layout_$*.log; exit 1; }
	@test -s build/views/lef/$*.lef

# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

cdl: $(patsubst %,build/views/cdl/%.cdl,$(or $(CELL),$(ALL_CELLS)))

build/views/cdl/%.cdl: cells/sizes.tcl tcl/sizes.tcl tcl/cdl.tcl $(wildcard cells/*/*.spice)
	@mkdir -p $(@D)
	tclsh tcl/cdl.tcl $* $@

# ---------------------------------------------------------------------------
# Extraction and characterisation
# ---------------------------------------------------------------------------

extract: $(DRAWN:%=build/extracted/%.spice)

build/extracted/%.spice: build/gds/%.gds cdl/%.cdl
	signoff extract $(CONFIG) $*

build/extracted/sky130_fd_sc_hd__%.spice:
	signoff extract $(CONFIG) sky130_fd_sc_hd__$*

lib: $(LIBS)

$(LIBS) &: $(DRAWN:%=build/extracted/%.spice) char/characterise.tcl char/deck.tcl char/measure.tcl tcl/liberty.tcl cells/sizes.tcl
	tclsh char/characterise.tcl --jobs $(JOBS) --corners "$(CORNERS)" --out build/views/lib $(DRAWN)

calibrate: $(KIT_CELLS:%=build/extracted/%.spice)
	tclsh char/calibrate.tcl --out build/char/calibration.txt $(KIT_CELLS)

# Kit counterparts: the same name for a plain cell, the nor2 of the same
# drive for a polymorphic one and the dlxtn for the latch. Our figures come
# from the Liberty already built.
COMPARE_KIT := $(sort $(patsubst opshift_hd__%,sky130_fd_sc_hd__%,$(filter-out $(POLYMORPHIC) $(LATCHES),$(DRAWN))) \
                      $(patsubst opshift_hd__nornand2_%,sky130_fd_sc_hd__nor2_%,$(POLYMORPHIC)) \
                      $(patsubst opshift_hd__sdlxtn_%,sky130_fd_sc_hd__dlxtn_%,$(LATCHES)))

.PHONY: compare

compare: $(COMPARE_KIT:%=build/extracted/%.spice)
	@mkdir -p build/views
	tclsh char/compare.tcl --jobs $(JOBS) --out build/views/comparison.rst $(DRAWN)

# ---------------------------------------------------------------------------
# Verilog models
# ---------------------------------------------------------------------------

verilog: $(DRAWN:%=build/views/verilog/%.v)

build/views/verilog/%.v: $(TYPICAL) tcl/verilog.tcl tcl/liberty.tcl cells/sizes.tcl
	@mkdir -p $(@D)
	tclsh tcl/verilog.tcl $* $(TYPICAL) $@

# ---------------------------------------------------------------------------
# Routed block
# ---------------------------------------------------------------------------

BLOCK_OUT     := build/block
BLOCK_WORK    := $(BLOCK_OUT)/flow
BLOCK_RESULTS := $(BLOCK_WORK)/results/sky130hd/adder16/base
BLOCK_FILES   := 6_final.odb 6_final.gds 6_final.v 6_final.sdc 6_final.spef
BLOCK_SOURCES := $(filter-out block/report.tcl,$(wildcard block/*.v block/*.sdc block/*.tcl block/*.mk)) \
                 tcl/sizes.tcl cells/sizes.tcl
BLOCK_FLOW     = $(MAKE) --no-print-directory -C $(FLOW_HOME) \
                     DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_WORK)

.PHONY: block

block: $(BLOCK_OUT)/report.txt

# Only a missing Liberty is built here. One older than its extraction is
# not characterised again for the block.
$(BLOCK_FILES:%=$(BLOCK_OUT)/%) &: $(BLOCK_SOURCES) $(DRAWN:%=build/gds/%.gds) $(filter-out $(wildcard $(LIBS)),$(LIBS))
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME must name OpenROAD-flow-scripts' flow folder"; exit 1; }
	rm -rf $(BLOCK_WORK)
	@mkdir -p $(BLOCK_OUT)
	$(BLOCK_FLOW) finish > $(BLOCK_OUT)/flow.log 2>&1 || { tail -20 $(BLOCK_OUT)/flow.log; exit 1; }
	cp $(BLOCK_FILES:%=$(BLOCK_RESULTS)/%) $(BLOCK_OUT)/

$(BLOCK_OUT)/report.txt: $(BLOCK_FILES:%=$(BLOCK_OUT)/%) block/report.tcl block/tally.tcl
	openroad -no_init -exit block/report.tcl > $(BLOCK_OUT)/report.log 2>&1 || { tail -5 $(BLOCK_OUT)/report.log; exit 1; }

# ---------------------------------------------------------------------------
# Committed copies
# ---------------------------------------------------------------------------

views:
	for view in $(VIEWS); do if [ -d build/views/$$view ]; then mkdir -p $$view && cp build/views/$$view/* $$view/; fi; done
	if [ -d build/views/datasheets ]; then mkdir -p doc/datasheets && cp build/views/datasheets/*.rst build/views/datasheets/*.png doc/datasheets/; fi
	if [ -f build/block/report.txt ]; then cp build/block/report.txt doc/block_report.txt; fi
	if [ -f build/views/comparison.rst ]; then cp build/views/comparison.rst doc/comparison.rst; fi
	if [ -f build/ramp/nornand_ramp.txt ]; then cp build/ramp/nornand_ramp.txt doc/nornand_ramp.txt; fi

# ---------------------------------------------------------------------------
# Sign-off, datasheets and tests
# ---------------------------------------------------------------------------

signoff:
	signoff run $(CONFIG)
	signoff run signoff/nornand.toml
	signoff run signoff/sdlatch.toml

datasheets: calibrate
	tclsh tcl/datasheet.tcl --out build/views/datasheets $(DRAWN)
	for cell in $(PICTURED); do \
	    klayout -zz -r doc/layout_png.py -rd gds=build/gds/$$cell.gds -rd out=build/views/datasheets/$$cell.png || exit 1; \
	done

# V_B of the nornand sign-off run against a slow supply ramp
ramp:
	@mkdir -p build/ramp
	tclsh benches/ramp.tcl --out build/ramp/nornand_ramp.txt

# ---------------------------------------------------------------------------
# Sizing study of the polymorphic gate (not run in CI)
# ---------------------------------------------------------------------------

study:
	tclsh benches/study.tcl --jobs $(JOBS)
	python3 benches/plot_study.py --data build/study/transfer --out doc/nornand_transfer.png \
		--front build/study/front.txt --front-out doc/nornand_front.png

# 300 mismatch samples of the extracted nornand2 cells through signoff sim
spread: cdl $(POLYMORPHIC:%=build/gds/%.gds)
	tclsh benches/spread.tcl doc/nornand_spread.rst

# Supply drops to 0.90 V and 0.80 V beside the kit's inv_1 and dlxtn_1,
# at the binding points and over 300 mismatch samples (not run in CI).
# GLITCH_FLAGS=--saved reads the runs of the last make glitch again.
glitch: cdl $(POLYMORPHIC:%=build/gds/%.gds)
	tclsh benches/glitch_study.tcl $(GLITCH_FLAGS) doc/nornand_glitch_tables.rst

# Sizing study of the self-destroying latch on the schematic (not run in CI)
sdlatch_study: cdl
	tclsh benches/sdlatch_study.tcl doc/sdlatch_study_tables.rst

test: build/extracted/opshift_hd__a21oi_1.spice
	tclsh tests/all.tcl

check: block signoff datasheets ramp compare test

clean:
	rm -rf build
