# texring: layouts, schematics, sign-off and tests

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

CELLS := hdr_mirror core_nmirror iref_pair iref_npn iref_cc
GDS := $(CELLS:%=build/gds/%.gds)
SCHEMATICS := $(CELLS:%=cells/%.spice)
LIBRARY := $(wildcard lib/texring/*.tcl lib/texring/leaf/*.mag)

.PHONY: all layout schematics signoff test test-library test-schematics clean

all: signoff

layout: $(GDS)

$(GDS) &: design/ringosc/layout.tcl design/ringosc/params.tcl $(LIBRARY)
	@mkdir -p build
	$(MAGIC) design/ringosc/layout.tcl < /dev/null > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@for gds in $(GDS); do test -s $$gds || { echo "layout: $$gds was not written"; exit 1; }; done

schematics: $(SCHEMATICS)

$(SCHEMATICS) &: design/ringosc/schematics.tcl design/ringosc/params.tcl
	tclsh design/ringosc/schematics.tcl

signoff: layout schematics
	signoff run signoff/texring.toml

test-library: layout
	@mkdir -p build/tests
	$(MAGIC) tests/run.tcl < /dev/null > build/tests/library.log 2>&1 || { grep -E '^(====|----)' build/tests/library.log; tail -3 build/tests/library.log; exit 1; }
	@cat build/tests/library.txt

test-schematics: schematics
	tclsh tests/schematics.test

test: test-schematics test-library signoff

clean:
	rm -rf build
