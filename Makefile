SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
TCLSH ?= tclsh
KLAYOUT ?= klayout
SIGNOFF ?= signoff

CELLS := biopot_pair
AMP_CELLS := biopot_ota biopot_mim biopot_pres biopot_amp
SIZING := design/biopot_amp/sizing.tcl
GENERATORS := layout/build.tcl layout/draw.tcl layout/guard.tcl layout/pair.tcl \
    lib/sisamp/grid.tcl lib/sisamp/sizing.tcl lib/sisamp/values.tcl
TABLES := build/tables/built
SPEC := specs/biopot_amp.spec
SIZE := build/size/telescopic.tcl
SIZE_SOURCES := bin/sisamp lib/sisamp/spec.tcl lib/sisamp/config.tcl lib/sisamp/values.tcl \
    lib/sisamp/lookup.tcl lib/sisamp/device.tcl lib/sisamp/amplifier.tcl lib/sisamp/ota.tcl \
    lib/sisamp/telescopic.tcl lib/sisamp/folded.tcl lib/sisamp/report.tcl lib/sisamp/grid.tcl \
    lib/sisamp/models.tcl lib/sisamp/highpass.tcl lib/sisamp/bounds.tcl $(SPEC)
SWEEP := build/sweep/sizing.tcl
SWEEP_SOURCES := $(SIZE_SOURCES) lib/sisamp/sweep.tcl lib/sisamp/plot.tcl lib/sisamp/region.tcl \
    lib/sisamp/runs.tcl lib/sisamp/emit.tcl lib/sisamp/sizing.tcl lib/sisamp/check.tcl signoff/pending
NETLIST := build/schematic/biopot_amp.spice
BENCH_NAMES := ac noise cmrr psrr loop mc
BENCHES := build/benches/mc.spice
TABLE_SOURCES := bin/sisamp lib/sisamp/config.tcl lib/sisamp/models.tcl lib/sisamp/runs.tcl \
    lib/sisamp/tables.tcl signoff/biopot_amp.toml signoff/biopot_amp.limits.toml
GDS := $(CELLS:%=build/gds/%.gds)
SCHEMATICS := $(CELLS:%=build/schematic/%.spice)

# cell, guard ring kind and guarded Magic device types, for check-guard
GUARDED := biopot_pair:ptap:nmos

.DELETE_ON_ERROR:

.PHONY: all tables size sweep figures check-sizing design check-op layout schematic benches views check-guard \
    picture test tcltest pending signoff check-schematic clean

all: tables sweep layout schematic benches

tables: $(TABLES)

$(TABLES): $(TABLE_SOURCES)
	$(TCLSH) bin/sisamp tables
	touch $@

size: $(SIZE)

$(SIZE): $(TABLES) $(SIZE_SOURCES)
	$(TCLSH) bin/sisamp size $(SPEC) --topology telescopic

# The sweep sizes both topologies over their full lists, checks the region
# in ngspice and writes the winner's sizing.
sweep: $(SWEEP)

$(SWEEP): $(TABLES) $(SWEEP_SOURCES)
	$(TCLSH) bin/sisamp sweep $(SPEC) --pending signoff/pending

# Draws the feasible regions from the last sweep; CI does not redraw them.
figures:
	$(TCLSH) bin/sisamp plot --out doc/figures

# The committed sizing is the one that the sweep writes; `make design` copies
# it and draws the schematics from it.
check-sizing: $(SWEEP)
	@cmp -s $(SWEEP) $(SIZING) || { echo "$(SIZING) differs from $(SWEEP); run make design"; exit 1; }
	@cmp -s build/sweep/sizing.md design/biopot_amp/biasing.md \
	    || { echo "design/biopot_amp/biasing.md differs from build/sweep/sizing.md; run make design"; exit 1; }
	@echo "check-sizing: $(SIZING) and design/biopot_amp/biasing.md equal the sweep's output"

design: $(SWEEP)
	cp $(SWEEP) $(SIZING)
	cp build/sweep/sizing.md design/biopot_amp/biasing.md
	$(MAKE) views

check-op: $(NETLIST) $(TABLES)
	$(TCLSH) bin/sisamp check-op --sizing $(SIZING) --netlist design/biopot_amp/biopot_amp.spice

layout: $(GDS)

build/gds/%.gds: $(GENERATORS) $(SIZING)
	@mkdir -p build/gds build/layout/$*
	LAYOUT_CELL=$* LAYOUT_SIZING=$(CURDIR)/$(SIZING) LAYOUT_GDS=$(CURDIR)/$@ \
	    tools/magic.sh build/layout/$* layout/build.tcl > build/layout/$*/magic.out 2>&1 \
	    || { cat build/layout/$*/magic.out; exit 1; }
	@grep '^layout:' build/layout/$*/magic.out
	@test -s $@

schematic: $(SCHEMATICS) $(NETLIST)

$(NETLIST): $(SIZING) bin/sisamp lib/sisamp/emit.tcl lib/sisamp/sizing.tcl lib/sisamp/values.tcl \
    lib/sisamp/grid.tcl lib/sisamp/models.tcl lib/sisamp/schematic.tcl lib/sisamp/xschem/cells.tcl
	$(TCLSH) bin/sisamp emit --schematic --sizing $(SIZING) --out build/schematic

# The benches place the committed cells; xschem draws and netlists all six in
# one run, so the last one stands for them.
benches: $(BENCHES)

$(BENCHES): $(SIZING) $(SPEC) bin/sisamp lib/sisamp/benches.tcl lib/sisamp/xschem/benches.tcl \
    lib/sisamp/schematic.tcl lib/sisamp/spec.tcl $(AMP_CELLS:%=design/biopot_amp/%.sym)
	$(TCLSH) bin/sisamp emit --benches --sizing $(SIZING) --out build/benches

build/schematic/biopot_pair.spice: lib/sisamp/xschem/pair.tcl lib/sisamp/sizing.tcl lib/sisamp/values.tcl \
    tools/schematic.sh $(SIZING)
	tools/schematic.sh lib/sisamp/xschem/pair.tcl $(SIZING) biopot_pair build/schematic

# Copies the schematics and benches just built over the committed ones; the
# sign-off's rebuilt check fails while the two differ.
views: schematic
	cp $(CELLS:%=build/schematic/%.sch) $(CELLS:%=build/schematic/%.spice) design/biopot_amp/
	cp $(AMP_CELLS:%=build/schematic/%.sch) $(AMP_CELLS:%=build/schematic/%.sym) \
	    $(AMP_CELLS:%=build/schematic/%.spice) design/biopot_amp/
	$(MAKE) benches
	cp $(BENCH_NAMES:%=build/benches/%.sch) $(BENCH_NAMES:%=build/benches/%.spice) benches/

check-guard: layout
	@mkdir -p build/guard; status=0; for entry in $(GUARDED); do \
	    IFS=: read -r cell kind devices <<< "$$entry"; \
	    GUARD_GDS=$(CURDIR)/build/gds/$$cell.gds GUARD_CELL=$$cell GUARD_KIND=$$kind \
	    GUARD_DEVICES="$$devices" GUARD_RUN=$(CURDIR)/build/guard/$$cell \
	        tools/magic.sh build/guard/$$cell lib/sisamp/guardcheck.tcl \
	        > build/guard/$$cell.out 2>&1 || status=1; \
	    grep '^guard' build/guard/$$cell.out || status=1; \
	done; exit $$status

picture: layout
	$(KLAYOUT) -zz -r tools/picture.py -rd gds=build/gds/biopot_pair.gds \
	    -rd png=doc/figures/biopot_pair.png -rd lyp=$$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp
	$(TCLSH) bin/sisamp emit --picture --out doc/figures/biopot_amp_schematic.svg

tcltest: layout tables
	$(TCLSH) tests/all.tcl

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$' | sed 's/^/  /'

signoff: all
	$(SIGNOFF) run signoff/biopot_amp.toml

# Reads the figures of the last whole sign-off run, so it follows signoff.
check-schematic:
	$(TCLSH) bin/sisamp check-schematic

test: all check-sizing check-op check-guard signoff check-schematic pending tcltest

clean:
	rm -rf build
