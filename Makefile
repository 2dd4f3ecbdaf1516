MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
GENERATORS := $(wildcard generators/*.tcl)
PRIMITIVES := $(basename $(notdir $(wildcard primitives/*.params)))

.PHONY: all primitives views test clean

all: primitives

primitives: $(PRIMITIVES:%=build/mag/%.mag)

build/mag/%.mag: primitives/%.params $(GENERATORS)
	TUNRUNG_PARAMETERS=$< $(MAGIC) generators/build_cell.tcl > build/$*.build.log 2>&1 || \
		{ cat build/$*.build.log; exit 1; }

$(PRIMITIVES:%=build/mag/%.mag): | build
build:
	mkdir -p build

test: all
	tclsh tests/suite.tcl

clean:
	rm -rf build

# Committed hand-over views, refreshed from a build.
views: primitives
	mkdir -p views/lef views/spice
	cp $(PRIMITIVES:%=build/lef/%.lef) views/lef/
	cp $(PRIMITIVES:%=build/spice/%.spice) views/spice/
