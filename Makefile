CELLS := mishift_lsup_1 mishift_els_1 mishift_isolo_1 mishift_tap_1 mishift_fill_1 mishift_fill_2 mishift_fill_4
CORPUS := $(sort $(basename $(notdir $(wildcard tests/cases/corpus/*.spice))))
PYTHON_EXE ?= python3
MAGIC_SECONDS ?= 120
export PYTHON_EXE MAGIC_SECONDS
SOURCES := $(wildcard mishift/*.tcl) mishift/finish.py mishift/draw

CORNERS := tt ss ff
JOBS ?= $(shell nproc)

GDS := $(CELLS:%=build/gds/%.gds)
BUILT_LEF := $(CELLS:%=build/lef/%.lef) build/lef/mishift_site.lef
BUILT_LIB := $(CORNERS:%=build/lib/mishift_%.lib)
CHAR := char/char.tcl char/cells.tcl char/job.tcl char/characterise.tcl char/liberty.tcl benches/bench.tcl \
	signoff/mishift.limits.toml

.PHONY: library all lef char views block test stacking stacking-full stacking-compare corpus report-lsup report-parasitics report-keepers report-els-sizing report-els-caps report-vmin report-els-compare report-gap-step report-char report-draw clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

# layouts, then the Liberty and Verilog models characterised from them
library: all char

all: $(GDS) $(BUILT_LEF)

# The folder is a prerequisite too, so that adding or removing an order file
# redraws. mishift/draw names a missing schematic.
build/gds/%.gds build/lef/%.lef: $$(wildcard cells/$$*.spice cells/$$*.order cells/$$*.frame) cells $(SOURCES)
	@mishift/draw $* cells/$*.spice build

# every drawing writes the site as well
build/lef/mishift_site.lef: | build/lef/mishift_tap_1.lef
	@mishift/draw mishift_tap_1 cells/mishift_tap_1.spice build

# Each corpus cell is drawn in a run folder of its own, so that parallel
# Magic processes share no folder, and its GDS and LEF are copied out only
# when the drawing succeeded.
build/corpus/gds/%.gds: $$(wildcard tests/cases/corpus/$$*.spice tests/cases/corpus/$$*.order) tests/cases/corpus $(SOURCES)
	@rm -f build/corpus/gds/$*.gds build/corpus/lef/$*.lef
	@mishift/draw $* tests/cases/corpus/$*.spice build/corpus/run/$*
	@mkdir -p build/corpus/gds build/corpus/lef
	@cp build/corpus/run/$*/lef/$*.lef build/corpus/lef/
	@cp build/corpus/run/$*/gds/$*.gds build/corpus/gds/

# copies the rebuilt LEF into the committed views
lef: $(BUILT_LEF)
	cp $(BUILT_LEF) lef/

# netlists that signoff extracts from the layouts, which are what the
# characteriser simulates
build/extracted/stamp: $(GDS) signoff/mishift.toml
	signoff extract signoff/mishift.toml $(CELLS)
	touch $@

# one ngspice job per arc, cell and corner, as many at once as JOBS
$(BUILT_LIB) &: build/extracted/stamp $(CHAR)
	tclsh char/characterise.tcl -jobs $(JOBS) "$(CORNERS)" "$(CELLS)"

build/verilog/stamp: build/lib/mishift_tt.lib char/verilog.tcl char/liberty_read.tcl
	rm -rf build/verilog
	tclsh char/verilog.tcl build/lib/mishift_tt.lib build/verilog
	touch $@

char: $(BUILT_LIB) build/verilog/stamp

# copies every rebuilt view into the committed ones
views: lef char
	cp $(BUILT_LIB) lib/
	cp build/verilog/*.v verilog/

# the routed block: OpenROAD places and routes it from the committed LEF
# and Liberty, KLayout writes its GDS from the DEF and the cells' GDS
KIT := $(PDK_ROOT)/ihp-sg13g2
BLOCK := build/block/mishift_block
BLOCK_VIEWS := $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef lef/mishift_site.lef \
	$(CELLS:%=lef/%.lef) $(GDS)

block: $(BLOCK).gds build/block/route.txt

$(BLOCK).def $(BLOCK).odb &: block/route.tcl block/views.tcl block/mishift_block.v $(CELLS:%=lef/%.lef) lef/mishift_site.lef \
		lib/mishift_tt.lib
	@mkdir -p build/block
	timeout -k 5 600 openroad -no_init -exit block/route.tcl > build/block/route.log 2>&1 \
		|| { tail -n 20 build/block/route.log; exit 1; }

$(BLOCK).gds: $(BLOCK).def block/gds.py $(BLOCK_VIEWS)
	$(PYTHON_EXE) block/gds.py $(BLOCK).def $@ $(KIT)/libs.tech/klayout/tech/sg13g2.map $(BLOCK_VIEWS)

# die, utilisation, wire length by layer and the router's figures
build/block/route.txt: $(BLOCK).def block/figures.py
	$(PYTHON_EXE) block/figures.py $(BLOCK).def build/block/route.log build/block/route_drc.rpt $@ \
		lef/mishift_site.lef $(CELLS:%=lef/%.lef)

STAGE := scripts/stage

# budgets in seconds on 2 cores
test:
	@$(STAGE) build 60 $(MAKE) --no-print-directory all
	@$(STAGE) characterisation 600 $(MAKE) --no-print-directory char
	@$(STAGE) unit-tests 120 tclsh tests/all.tcl
	@$(STAGE) stacking 120 $(MAKE) --no-print-directory stacking
	@$(STAGE) corpus 120 $(MAKE) --no-print-directory corpus
	@$(STAGE) place-and-route 300 $(MAKE) --no-print-directory block
	@$(STAGE) signoff 1500 signoff run signoff/mishift.toml

# rows that share a VSS rail, laid where the bands of the cells in STACKED
# can meet
STACKED ?= $(CELLS)
stacking: all
	$(PYTHON_EXE) tests/bands.py build/stacking mishift_tap_1 $(STACKED)

# every ordered pair of the cells at every site offset, which costs the
# square of the library and stays out of CI
stacking-full: all
	$(PYTHON_EXE) tests/stacking.py build/stacking-full mishift_tap_1 $(STACKED)

# both checks side by side on the library, each corpus cell with a band and
# the planted cases, into reports/stacking_compare.md
PLANTED := tests/faults/pocket_opening_through_edge.patch tests/faults/pocket_opening_through_corner.sh \
	tests/faults/oxide_past_lower_edge.sh
stacking-compare: all
	-@$(MAKE) --no-print-directory -k -j $(JOBS) $(CORPUS:%=build/corpus/gds/%.gds)
	$(PYTHON_EXE) tests/stacking_report.py build/stacking-compare mishift_tap_1 "$(CELLS)" $(PLANTED)

# netlists that exercise the synthesiser, through the kit's DRC and LVS,
# drawn with one Magic process a core
# A netlist that mishift cannot draw leaves no layout, which signoff fails
# unless signoff/pending lists it.
corpus: build/gds/mishift_tap_1.gds
	-@$(MAKE) --no-print-directory -k -j $(JOBS) $(CORPUS:%=build/corpus/gds/%.gds)
	@status=0; signoff run signoff/corpus.toml --only drc,lvs || status=$$?; \
	tclsh scripts/corpus_count.tcl signoff/corpus.toml build/signoff/corpus/report.json || status=1; \
	exit $$status

# sizing runs of mishift_lsup_1 into reports/lsup_size.md
report-lsup:
	tclsh benches/lsup_report.tcl

# delays of mishift_lsup_1 and sg13g2_LevelUp, schematic against extracted
report-parasitics: all
	tclsh benches/parasitics.tcl

# keeper length of mishift_els_1 against its lowest VDDL and static current
report-keepers:
	tclsh benches/keepers.tcl

# the candidates of benches/els_candidates.tcl beside the schematic and the
# extracted drawn cell of mishift_els_1
report-els-sizing: all
	signoff extract signoff/mishift.toml mishift_els_1
	tclsh benches/els_sizing.tcl -jobs $(JOBS)

# wiring capacitance of mishift_els_1's inner nets, the landed cell of 705eb5b
# beside the drawn one
report-els-caps: all
	signoff extract signoff/mishift.toml mishift_els_1
	tclsh benches/els_caps.tcl 705eb5b reports/els_caps.md

# lowest working VDDL of both extracted shifters and sg13g2_LevelUp at five
# corners
report-vmin: all
	signoff extract signoff/mishift.toml mishift_els_1 mishift_lsup_1
	signoff extract signoff/kit.toml sg13g2_LevelUp
	tclsh benches/vmin_report.tcl

# delays, VDDH energy and area of mishift_els_1, mishift_lsup_1 into
# mishift_isolo_1, and sg13g2_LevelUp at tt and ss
report-els-compare: build/extracted/stamp
	signoff extract signoff/kit.toml sg13g2_LevelUp
	tclsh benches/els_compare.tcl -jobs $(JOBS)

# gap histories at two breakpoint steps, into reports/els_gap_step.md
report-gap-step: build/extracted/stamp
	tclsh benches/gap_step.tcl

# time of each library and corpus cell drawn alone, into reports/draw_times.md
report-draw:
	tclsh scripts/draw_times.tcl

# the shifters' characterised figures beside the kit's sg13g2_LevelUp
report-char: char
	signoff extract signoff/kit.toml sg13g2_LevelUp
	tclsh char/compare.tcl

clean:
	rm -rf build
