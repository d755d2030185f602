# ============================================================================
# Makefile             slidx_ntv build, checks and sign-off
# ============================================================================

# Cells with a layout script in their folder, and the corners of tcl/corners.tcl
CELLS    := $(shell tclsh tcl/cells.tcl drawn)
CORNERS  := $(shell tclsh tcl/corners.tcl liberty)
SKEWED   := $(shell tclsh tcl/corners.tcl skewed)
PDK      ?= sky130A
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG   := signoff/ntv.toml
FLOW_HOME ?= /opt/orfs/flow

GDS      := $(CELLS:%=build/gds/%.gds)
LEF      := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIB      := $(CORNERS:%=build/lib/slidx_ntv__%.lib)

.PHONY: all layout extract verilog views device vectors lvtn_hvtp pin_access flop dip block test docs signoff check clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: layout extract verilog

# ----------------------------------------------------------------------------
# Layout: Magic Tcl for each cell, GDS, .mag and LEF
# ----------------------------------------------------------------------------

layout: $(GDS)

build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.tcl tcl/template.tcl
	@mkdir -p build/log
	$(MAGIC) $< > build/log/layout_$*.txt 2>&1 </dev/null || (tail -20 build/log/layout_$*.txt; exit 1)
	@test -s build/gds/$*.gds && test -s build/lef/$*.lef

# ----------------------------------------------------------------------------
# Verilog models
# ----------------------------------------------------------------------------

verilog: build/verilog/slidx_ntv.v

# Specify delays come from the typical corner's tables of make char
build/verilog/slidx_ntv.v: tcl/write_verilog.tcl tcl/cells.tcl $(wildcard cells/*/cell.tcl) $(LIB)
	tclsh tcl/write_verilog.tcl -results build/char $@ $(CELLS)

# Committed views are copied from the build only here
views: layout verilog
	@mkdir -p lef verilog lib
	cp $(LEF) lef/
	cp build/verilog/slidx_ntv.v verilog/
	cp $(LIB) lib/

# ----------------------------------------------------------------------------
# Extraction through the sign-off command
# ----------------------------------------------------------------------------

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.spice
	signoff extract $(CONFIG) $*

# ----------------------------------------------------------------------------
# Characterisation: batched ngspice tables, Liberty of each corner in build/lib
# ----------------------------------------------------------------------------

.PHONY: char
char: $(LIB)

$(LIB) &: $(EXTRACTED) $(wildcard char/*.tcl) tcl/ngspice.tcl
	tclsh char/characterise.tcl -corners "$(CORNERS)" -build build/char -lib build/lib $(CELLS)

# ----------------------------------------------------------------------------
# Studies and own checks
# ----------------------------------------------------------------------------

device:
	tclsh studies/device/device_study.tcl

# Extracted netlists at tt, ss and ff are signoff's logic check; the own
# check runs schematics at every corner and extractions at the skewed ones.
vectors: extract
	tclsh checks/vectors/vectors.tcl -netlist schematic -build build/vectors/schematic \
	    -corners "$(CORNERS) $(SKEWED)" $(CELLS)
	tclsh checks/vectors/vectors.tcl -netlist extracted -build build/vectors/extracted \
	    -corners "$(SKEWED)" $(CELLS)

lvtn_hvtp: layout
	tclsh checks/lvtn_hvtp/lvtn_hvtp.tcl $(GDS)

pin_access: layout
	tclsh checks/pin_access/pin_access.tcl $(LEF)

# Flop schematic proof, and the hold row on the schematic until the layout lands
flop:
	tclsh studies/flop/proof.tcl
	signoff sim signoff/ntv_flop.toml imd_hold --schematic

# Deepest CLK dip held by both cores on the schematic; not part of make check
dip:
	tclsh studies/flop/dip.tcl

test:
	tclsh tests/all.tcl

# Every document builds with no warning
docs:
	@mkdir -p build/doc
	for page in doc/*.rst; do \
	    docutils --halt=warning $$page build/doc/$$(basename $$page .rst).html || exit 1; \
	done

# ----------------------------------------------------------------------------
# Routed block: OpenROAD flow scripts on the given netlist, then its figures
# ----------------------------------------------------------------------------

BLOCK_RUN     := build/block
BLOCK_RESULTS := $(BLOCK_RUN)/results/sky130hd/secded/base
BLOCK_LOGS    := $(BLOCK_RUN)/logs/sky130hd/secded/base

block: $(BLOCK_RUN)/summary.txt

$(BLOCK_RUN)/summary.txt: block/secded.v block/config.mk block/constraint.sdc block/dont_touch.tcl \
        block/release.tcl block/report.tcl block/summary.tcl $(GDS) $(LEF) build/lib/slidx_ntv__tt_025C_0v40.lib
	rm -rf $(BLOCK_RUN)
	@mkdir -p $(BLOCK_RUN) build/log
	cd $(BLOCK_RUN) && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(CURDIR)/block/config.mk ROOT=$(CURDIR) WORK_HOME=$(CURDIR)/$(BLOCK_RUN) \
	    FLOW_HOME=$(FLOW_HOME) NUM_CORES=$$(nproc) > $(CURDIR)/build/log/block.txt 2>&1 \
	    || (tail -30 $(CURDIR)/build/log/block.txt; exit 1)
	ODB=$(BLOCK_RESULTS)/6_final.odb DUMP=$(BLOCK_RUN)/dump.txt \
	    openroad -no_init -exit block/report.tcl > build/log/block_report.txt 2>&1
	tclsh block/summary.tcl block/secded.v $(BLOCK_RUN)/dump.txt $(BLOCK_LOGS)/5_2_route.log $@

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

signoff: layout verilog char $(BLOCK_RUN)/summary.txt
	signoff run $(CONFIG)

# Every step runs even after a failure, so one CI run shows them all
STEPS := layout extract char verilog block test docs device vectors lvtn_hvtp pin_access flop signoff

check:
	@mkdir -p build; rm -f build/minutes.txt; failed=""; \
	for step in $(STEPS); do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$step || failed="$$failed $$step"; \
	    end=$$(date +%s); \
	    awk -v s=$$step -v t=$$((end - start)) 'BEGIN {printf "%-10s %5.1f min\n", s, t / 60}' >> build/minutes.txt; \
	done; \
	echo; echo "== minutes on $$(nproc) cores"; cat build/minutes.txt; \
	if [ -n "$$failed" ]; then echo "check failed:$$failed"; exit 1; fi

clean:
	rm -rf build
