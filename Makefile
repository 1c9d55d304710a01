PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS = sn_tspcdiv2_x1 sn_tspcdiv2_x2 sn_presc23_x1 sn_tspcdiv2_gr
CORNERS = tt ss ff
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

GDS = $(CELLS:%=build/gds/%.gds)
LEF = $(CELLS:%=build/lef/%.lef)
EXTRACTED = $(CELLS:%=build/extracted/%.spice)
KIT_EXTRACTED = build/extracted/sg13g2_dfrbp_1.spice
LIBS = $(CORNERS:%=build/lib/sn13_dividers_%.lib)
WORKERS ?=
CHAR = $(wildcard char/*.tcl) benches/divider.tcl benches/energy.tcl benches/passrule.tcl benches/prescaler.tcl benches/search.tcl benches/sequence.tcl benches/wave.tcl signoff/dividers.limits.toml
LIBERTY = build/lib/sn13_dividers_tt.lib
VERILOG = $(CELLS:%=build/verilog/%.v)

export PDK = ihp-sg13g2
export PDK_ROOT

.PHONY: all cells layout characterise views block check test signoff sizing upset scan clean
.DELETE_ON_ERROR:

all: cells block

cells: layout $(KIT_EXTRACTED) $(LIBS) $(VERILOG)

layout: $(GDS) $(EXTRACTED) $(LEF)

characterise: $(LIBS) $(VERILOG)

# GDS
# A cell that breaks the rail keep-out loses its GDS, so nothing is built from it.
build/gds/%.gds: mag/%.mag cdl/%.cdl scripts/gds.tcl scripts/layout.tcl scripts/gds_keepout.py scripts/gds_layers.py
	CELL=$* OUT=$@ $(MAGIC) scripts/gds.tcl > build/gds.$*.log 2>&1 || { cat build/gds.$*.log; exit 1; }
	@test -n "$(PYTHON_EXE)" || { echo "error: PYTHON_EXE is not set, it must name a Python that imports klayout.db"; exit 1; }
	$(PYTHON_EXE) scripts/gds_keepout.py $@ $*

$(GDS): | build

# EXTRACTION
build/extracted/%.spice: build/gds/%.gds cdl/%.cdl signoff/dividers.toml
	signoff extract signoff/dividers.toml $*

# kit divider, from the kit's own layout
$(KIT_EXTRACTED): signoff/dividers.toml
	signoff extract signoff/dividers.toml sg13g2_dfrbp_1

# LEF
build/lef/%.lef: mag/%.mag cdl/%.cdl scripts/lef.tcl scripts/layout.tcl | build
	CELL=$* OUT=$@ $(MAGIC) scripts/lef.tcl > build/lef.$*.log 2>&1 || { cat build/lef.$*.log; exit 1; }

# CHARACTERISATION
# One run writes every corner, so that all corners share the workers.
$(LIBS) &: $(EXTRACTED) $(LEF) $(CHAR)
	tclsh char/char.tcl $(if $(WORKERS),-workers $(WORKERS)) build/lib $(EXTRACTED)

# VERILOG
build/verilog/%.v: $(LIBERTY) scripts/verilog.tcl
	tclsh scripts/verilog.tcl $< $* $@

# BLOCK
# OpenROAD-flow-scripts runs from build/block, so nothing is written into
# $(FLOW_HOME). Every run starts from an empty folder.
BLOCK_CORES ?= 2
BLOCK_RESULTS = build/block/results/ihp-sg13g2/sn_divblock/base
BLOCK_REPORT = $(BLOCK_RESULTS:build/block/results/%=build/block/reports/%)/6_finish.rpt
BLOCK_LOG = $(BLOCK_RESULTS:build/block/results/%=build/block/logs/%)/6_report.log

block: $(BLOCK_RESULTS)/6_final.gds scripts/slack.tcl
	tclsh scripts/slack.tcl $(BLOCK_REPORT) $(BLOCK_LOG) $(BLOCK_RESULTS)/6_final.def

$(BLOCK_RESULTS)/6_final.gds: SHELL = /bin/bash
$(BLOCK_RESULTS)/6_final.gds: $(wildcard block/*) lef/sn13_site.lef $(LEF) $(GDS) $(LIBERTY)
	@test -f "$(FLOW_HOME)/Makefile" || { echo "error: FLOW_HOME must name the flow folder of OpenROAD-flow-scripts"; exit 1; }
	rm -rf build/block
	mkdir -p build/block
	cd build/block && { time -p $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk NUM_CORES=$(BLOCK_CORES) > flow.log 2>&1; } 2> time.txt || { tail -40 flow.log; exit 1; }
	@echo "flow: $$(tr '\n' ' ' < build/block/time.txt)"

build:
	mkdir -p build

# COMMITTED VIEWS
views: $(LEF) $(LIBS) $(VERILOG)
	cp $(LEF) lef/
	mkdir -p lib
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/

# CHECKS
check: test signoff

test:
	tclsh tests/run.tcl

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

sizing:
	tclsh benches/sizing.tcl
	tclsh benches/sizing_x2.tcl

# UPSET STUDY
# doc/upset.md from the last full signoff run, and the review scripts that
# run outside CI and write upset/scan.csv and upset/step.csv
upset:
	tclsh upset/report.tcl build/signoff/dividers/spec doc/upset.md

scan: $(EXTRACTED)
	tclsh upset/scan.tcl
	tclsh upset/step.tcl

clean:
	rm -rf build
