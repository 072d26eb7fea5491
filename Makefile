CELLS := mishift_lsup_1 mishift_tap_1
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
MAGIC_SECONDS ?= 120
SOURCES := $(wildcard mishift/*.tcl) mishift/finish.py

GDS := $(CELLS:%=build/gds/%.gds)
BUILT_LEF := $(CELLS:%=build/lef/%.lef) build/lef/mishift_site.lef

.PHONY: all lef test stacking report-lsup clean
.DELETE_ON_ERROR:

all: $(GDS)

build/gds/%.gds: cells/%.spice $(wildcard cells/%.order) $(SOURCES)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p build/gds
	MISHIFT_CELL=$* timeout $(MAGIC_SECONDS) magic -dnull -noconsole -rcfile $(MAGICRC) mishift/build.tcl < /dev/null > build/magic-$*.log 2>&1 \
		|| { tail -n 5 build/magic-$*.log >&2; exit 1; }
	@grep '^mishift:' build/magic-$*.log
	$(PYTHON_EXE) mishift/finish.py build/magic/$*.gds build/magic/$*.finish $@

build/lef/%.lef: build/gds/%.gds ;

# copies the rebuilt LEF into the committed views
lef: $(GDS)
	cp $(BUILT_LEF) lef/

STAGE := scripts/stage

test:
	@$(STAGE) build $(MAKE) --no-print-directory all
	@$(STAGE) unit-tests tclsh tests/all.tcl
	@$(STAGE) stacking $(MAKE) --no-print-directory stacking
	@$(STAGE) signoff signoff run signoff/mishift.toml

# every pair of cells in rows that share a rail, at every site offset
stacking: all
	$(PYTHON_EXE) tests/stacking.py build/stacking mishift_tap_1 $(CELLS)

# sizing runs of mishift_lsup_1 into reports/lsup_size.md
report-lsup:
	benches/lsup_report.sh

clean:
	rm -rf build
