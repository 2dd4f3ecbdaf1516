MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
GENERATORS := $(wildcard generators/*.tcl)
PRIMITIVES := $(basename $(notdir $(wildcard primitives/*.params)))

.PHONY: all primitives control views test clean

all: primitives control

primitives: $(PRIMITIVES:%=build/mag/%.mag)

# A failed build leaves none of the cell's views. Magic reads no input, so an error it did not catch
# cannot leave it waiting at its prompt.
VIEWS = build/mag/$*.mag build/spice/$*.spice build/lef/$*.lef
build/mag/%.mag: primitives/%.params $(GENERATORS)
	@rm -f $(VIEWS)
	TUNRUNG_PARAMETERS=$< $(MAGIC) generators/build_cell.tcl < /dev/null > build/$*.build.log 2>&1 || \
		{ cat build/$*.build.log; rm -f $(VIEWS); exit 1; }
	@for view in $(VIEWS); do test -s $$view || { echo "$<: the build wrote no $$view"; rm -f $(VIEWS); exit 1; }; done

$(PRIMITIVES:%=build/mag/%.mag): | build
build:
	mkdir -p build

control: build/rtl/adc_control.so

# The control for ngspice's d_cosim. vlnggen writes into its working folder, and ngspice can exit 0 when Verilator
# fails, so the library is removed first and looked for after.
build/rtl/%.so: rtl/%.v
	@rm -f $@
	mkdir -p build/rtl
	cd build/rtl && ngspice -b vlnggen $(CURDIR)/$< > $*.build.log 2>&1 || { cat $*.build.log; rm -f $*.so; exit 1; }
	@test -s $@ || { cat build/rtl/$*.build.log; echo "$<: vlnggen wrote no $@"; exit 1; }

test: all
	tclsh tests/suite.tcl

clean:
	rm -rf build

# Committed hand-over views, refreshed from a build.
views: primitives
	mkdir -p views/lef views/spice
	cp $(PRIMITIVES:%=build/lef/%.lef) views/lef/
	cp $(PRIMITIVES:%=build/spice/%.spice) views/spice/
