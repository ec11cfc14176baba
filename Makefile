SPEC := designs/lna_uwb/spec.tcl
LYSQ := bin/lysq
SOURCES := $(LYSQ) $(wildcard lib/lysq/*.tcl) $(wildcard data/*.csv)
CELLS := lna_core lna_feedback lna_load lna_buffer lna_decoupling lna_bias
EXTRACTED := lna_load
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all sizes schematics models layout pictures extraction signoff test schematic-update picture-update clean

# bin/lysq size writes sizes.json before it exits 3 on a predicted miss, so
# the target is deleted and the next make stops on the miss again.
.DELETE_ON_ERROR:

all: signoff

sizes: build/lna_uwb/sizes.json

build/lna_uwb/sizes.json: $(SPEC) $(SOURCES)
	$(LYSQ) size $(SPEC) --out build/lna_uwb

schematics: build/netlist/lna_core.spice

build/netlist/lna_core.spice: $(SPEC) $(SOURCES)
	$(LYSQ) netlist $(SPEC) --out build/netlist

models: build/models/package.spice

build/models/package.spice: $(SPEC) $(SOURCES)
	$(LYSQ) package $(SPEC) --out build/models

layout: $(CELLS:%=build/gds/%.gds)

$(CELLS:%=build/gds/%.gds) &: build/lna_uwb/sizes.json $(wildcard layout/*.py)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	klayout -zz -r layout/lna_uwb.py -rd sizes=build/lna_uwb/sizes.json -rd out=build/gds

pictures: $(CELLS:%=build/pictures/%.svg)

build/pictures/%.svg: build/gds/%.gds layout/picture.py
	@mkdir -p build/pictures
	klayout -zz -r layout/picture.py -rd gds=$< -rd out=$@

extraction: $(EXTRACTED:%=build/extracted/%.spice)

# The project's own extraction of a cell that holds an inductor2: the spiral
# stripped from a copy of the GDS, Magic's netlist of the rest, and the
# inductor2 model put back between the nets of its leads. Magic writes its
# .ext files where it runs.
build/extracted/%.spice: build/gds/%.gds netlist/%.spice layout/strip_spiral.py layout/extract.tcl
	@mkdir -p build/extracted/$*
	klayout -zz -r layout/strip_spiral.py -rd gds=$< -rd out=build/extracted/$*/stripped.gds -rd inductors=build/extracted/$*/inductors
	cd build/extracted/$* && EXTRACT_CELL=$* EXTRACT_GDS=stripped.gds EXTRACT_INDUCTORS=inductors \
		EXTRACT_SCHEMATIC=$(CURDIR)/netlist/$*.spice EXTRACT_OUT=$(CURDIR)/$@ \
		magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract.tcl < /dev/null

signoff: sizes schematics models layout pictures extraction
	signoff run signoff/lna_uwb.toml

# The committed schematics, sizes and package model are generated; this
# renews them.
schematic-update:
	$(LYSQ) size $(SPEC) --out designs/lna_uwb
	$(LYSQ) netlist $(SPEC) --out netlist
	$(LYSQ) package $(SPEC) --out models

# The committed pictures of the layouts are generated as well.
picture-update: pictures
	mkdir -p doc/layout
	cp $(CELLS:%=build/pictures/%.svg) doc/layout/

test:
	tclsh tests/all.tcl

clean:
	rm -rf build
