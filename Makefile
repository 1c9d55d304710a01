PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS = sn_tspcdiv2_x1
CORNERS = tt ss ff
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

GDS = $(CELLS:%=build/gds/%.gds)
LEF = $(CELLS:%=build/lef/%.lef)
EXTRACTED = $(CELLS:%=build/extracted/%.spice)
KIT_EXTRACTED = build/extracted/sg13g2_dfrbp_1.spice
LIBS = $(CORNERS:%=build/lib/sn13_dividers_%.lib)
WORKERS ?=
CHAR = $(wildcard char/*.tcl) benches/divider.tcl benches/energy.tcl benches/passrule.tcl benches/search.tcl benches/wave.tcl signoff/dividers.limits.toml
LIBERTY = build/lib/sn13_dividers_tt.lib
VERILOG = $(CELLS:%=build/verilog/%.v)

export PDK = ihp-sg13g2
export PDK_ROOT

.PHONY: all layout characterise views check test signoff sizing clean
.DELETE_ON_ERROR:

all: layout $(KIT_EXTRACTED) $(LIBS) $(VERILOG)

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

clean:
	rm -rf build
