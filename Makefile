# texring: layouts, schematics, sign-off and tests

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

CELLS := hdr_mirror core_nmirror iref_pair iref_npn iref_cc iref_r1 iref_r2
GDS := $(CELLS:%=build/gds/%.gds)
SCHEMATICS := $(CELLS:%=cells/%.spice)
BLOCKS := iref ring5 slicer ringosc
BLOCK_SCHEMATICS := $(BLOCKS:%=cells/%.spice)
LIBRARY := $(wildcard lib/texring/*.tcl lib/texring/leaf/*.mag) lib/texring/extblock.py

.PHONY: all layout schematics signoff test test-library test-schematics test-extblock check-guard test-guard figures test-figures size test-sizing ring-push branch-supply branch-headroom branch-noise test-branch clean iref-law iref-start iref-settle iref-preset iref-fault test-iref iref-loop ring-check test-cross-check test-block drift-window window-settle window-settle-two slicer-compare test-slicer chain-push test-chain chain-sigma test-chain-sigma chain-drift chain-drift-fault chain-drift-long test-chain-drift

all: signoff

layout: $(GDS)

$(GDS) &: design/ringosc/layout.tcl design/ringosc/params.tcl $(LIBRARY)
	@mkdir -p build
	$(MAGIC) design/ringosc/layout.tcl < /dev/null > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@for gds in $(GDS); do test -s $$gds || { echo "layout: $$gds was not written"; exit 1; }; done
	$(PYTHON_EXE) lib/texring/extblock.py $(GDS) || { rm -f $(GDS); exit 1; }

schematics: $(SCHEMATICS) $(BLOCK_SCHEMATICS)

$(SCHEMATICS) $(BLOCK_SCHEMATICS) &: design/ringosc/schematics.tcl design/ringosc/params.tcl
	tclsh design/ringosc/schematics.tcl

# Primitives' figures on the extracted netlists against hand values
FIGURE_CELLS := core_nmirror iref_pair iref_npn iref_cc iref_r1 iref_r2
FIGURE_DECKS := mirror pair npn rstring mim

figures: layout schematics
	@mkdir -p build/figures
	signoff extract signoff/texring.toml $(FIGURE_CELLS) > build/figures/extract.log 2>&1 || { cat build/figures/extract.log; exit 1; }
	@for deck in $(FIGURE_DECKS); do \
		echo "ngspice -b benches/primitives/$$deck.sp"; \
		rm -f build/figures/$$deck.out; \
		ngspice -b benches/primitives/$$deck.sp > build/figures/$$deck.out 2>&1 || { tail -20 build/figures/$$deck.out; exit 1; }; \
	done
	$(PYTHON_EXE) benches/primitives/figures.py --params design/ringosc/params.tcl \
		--models $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models --extracted build/extracted \
		--results build/figures --table build/figures/table.txt

test-figures: figures
	$(PYTHON_EXE) tests/figures.py

signoff: layout schematics
	signoff run signoff/texring.toml

test-library: layout
	@mkdir -p build/tests
	$(MAGIC) tests/run.tcl < /dev/null > build/tests/library.log 2>&1 || { grep -E '^(====|----)' build/tests/library.log; tail -3 build/tests/library.log; exit 1; }
	@cat build/tests/library.txt

test-schematics: schematics
	tclsh tests/schematics.test

test-extblock:
	$(PYTHON_EXE) tests/extblock.py

# Guard rings: largest spacing from a cell's devices to its ring and
# longest uncontacted stretch along a side, in um (doc/library.rst)
GUARD_SPACE := 6.0
GUARD_GAP := 0.35

check-guard: layout
	$(PYTHON_EXE) checks/guard_ring.py --list design/ringosc/guard_rings.txt \
		--space $(GUARD_SPACE) --gap $(GUARD_GAP) $(GDS)

# The cases are drawn first, and a case that Magic could not draw fails
# in the driver too
test-guard:
	@mkdir -p build/tests
	@rm -f build/tests/guard.txt
	@$(MAGIC) tests/guard_cases.tcl < /dev/null > build/tests/guard_cases.log 2>&1; drawn=$$?; \
		grep '^guard cases' build/tests/guard_cases.log; \
		$(PYTHON_EXE) tests/guard_ring.py --space $(GUARD_SPACE) --gap $(GUARD_GAP) && test $$drawn = 0

# Sizing: characterisation decks into build/sizing, then the sizing script
# (doc/sizing.rst). The ring decks need the stage that the charge deck sets.
SIZING := build/sizing
SIZING_SCRIPT := design/ringosc/sizing.tcl
SIZING_CORNERS := tt ss ff
SIZING_RUNS := $(SIZING)/reference.txt $(SIZING_CORNERS:%=$(SIZING)/ring_%.txt) $(SIZING)/filter.txt $(SIZING)/slicer.txt

size:
	@mkdir -p $(SIZING)
	$(MAKE) --no-print-directory -j2 $(SIZING)/params.tcl $(SIZING)/law.txt

$(SIZING)/sizes.inc: $(SIZING_SCRIPT) signoff/texring.limits.toml
	@mkdir -p $(SIZING)
	tclsh $(SIZING_SCRIPT) --sizes $@

$(SIZING)/charge.txt $(SIZING)/reference.txt $(SIZING)/slicer.txt: $(SIZING)/%.txt: benches/sizing/%.sp benches/sizing/ring.inc $(SIZING)/sizes.inc
	@rm -f $@
	ngspice -b $< > $(SIZING)/$*.out 2>&1 || { tail -20 $(SIZING)/$*.out; exit 1; }

# The filter's figures come from the reference itself, on the schematics
$(SIZING)/filter.txt: benches/sizing/filter.sp benches/branch/reference.inc $(SCHEMATICS) cells/iref.spice
	@rm -f $@
	ngspice -b $< > $(SIZING)/filter.out 2>&1 || { tail -20 $(SIZING)/filter.out; exit 1; }

$(SIZING)/stage.inc: $(SIZING)/charge.txt
	tclsh $(SIZING_SCRIPT) --stage $@

$(SIZING)/ring_%.txt: benches/sizing/ring_%.sp benches/sizing/ring_corner.inc benches/sizing/ring.inc $(SIZING)/stage.inc
	@rm -f $@
	ngspice -b $< > $(SIZING)/ring_$*.out 2>&1 || { tail -20 $(SIZING)/ring_$*.out; exit 1; }

# Start-up, filter and loop figures of the reference at the chosen header
# and the rounded resistors; the script also writes predictions.txt
SIZING_STARTUP := $(SIZING_CORNERS:%=$(SIZING)/iref_%.txt)

$(SIZING_CORNERS:%=$(SIZING)/iref_%.inc) &: $(SIZING)/charge.txt $(SIZING_RUNS)
	tclsh $(SIZING_SCRIPT) --startup $(SIZING)

$(SIZING)/iref_%.txt: benches/sizing/iref_%.sp benches/sizing/iref_corner.inc $(SIZING)/iref_%.inc
	@rm -f $@
	ngspice -b $< > $(SIZING)/iref_$*.out 2>&1 || { tail -20 $(SIZING)/iref_$*.out; exit 1; }

$(SIZING)/params.tcl $(SIZING)/law.txt &: $(SIZING)/charge.txt $(SIZING_RUNS) $(SIZING_STARTUP)
	tclsh $(SIZING_SCRIPT) --params $(SIZING)/params.tcl --law $(SIZING)/law.txt > $(SIZING)/report.txt \
		|| { cat $(SIZING)/report.txt; rm -f $(SIZING)/params.tcl $(SIZING)/law.txt; exit 1; }
	@cat $(SIZING)/report.txt

# Stand-in ring with an ideal BIAS_P current at the sizes of params.tcl,
# pushing at every push point against the header's half of the row
RING_PUSH := build/ring_push
RING_PUSH_RUNS := $(SIZING_CORNERS:%=$(RING_PUSH)/ring_push_%.txt) $(RING_PUSH)/ring_nominal.txt

ring-push:
	@mkdir -p $(RING_PUSH)
	tclsh checks/ring_push.tcl --include $(RING_PUSH)/push.inc
	$(MAKE) --no-print-directory -j2 $(RING_PUSH_RUNS)
	@cat $(RING_PUSH)/ring_nominal.txt
	tclsh checks/ring_push.tcl --runs $(RING_PUSH)

$(RING_PUSH)/%.txt: benches/sizing/%.sp benches/sizing/ring_push.inc benches/sizing/ring.inc $(RING_PUSH)/push.inc
	@rm -f $@
	ngspice -b $< > $(RING_PUSH)/$*.out 2>&1 || { tail -20 $(RING_PUSH)/$*.out; exit 1; }

# BIAS_P branch against an ideal DIODE current (doc/branch.rst) and the
# filter's noise (doc/sizing.rst). The checker exits 2 when a figure misses
# its limit, which is listed and lets the run go on, and 1 when a run cannot
# be read, which stops it.
BRANCH := build/branch
BRANCH_DECK := benches/branch/branch.inc $(SCHEMATICS)
SUPPLY_RUNS := $(SIZING_CORNERS:%=$(BRANCH)/supply_%.txt)
HEADROOM_RUNS := $(foreach corner,tt ss ff sf fs,$(BRANCH)/headroom_$(corner).txt)
NOISE_RUNS := $(BRANCH)/noise.txt $(BRANCH)/noise_unfiltered.txt

$(BRANCH)/points: checks/branch.tcl $(SIZING_SCRIPT) signoff/texring.limits.toml
	@mkdir -p $(BRANCH)
	tclsh checks/branch.tcl --points $(BRANCH)
	@touch $@

$(BRANCH)/supply_%.txt: benches/branch/supply_%.sp benches/branch/supply.inc benches/branch/first_landing.inc $(BRANCH_DECK) $(BRANCH)/points
	@rm -f $@
	ngspice -b $< > $(BRANCH)/supply_$*.out 2>&1 || { tail -20 $(BRANCH)/supply_$*.out; exit 1; }

$(BRANCH)/headroom_%.txt: benches/branch/headroom_%.sp benches/branch/headroom.inc $(BRANCH_DECK) $(BRANCH)/points
	@rm -f $@
	ngspice -b $< > $(BRANCH)/headroom_$*.out 2>&1 || { tail -20 $(BRANCH)/headroom_$*.out; exit 1; }

# A copy of the reference with a short in place of the filter's resistor
$(BRANCH)/iref_unfiltered.spice: cells/iref.spice
	@mkdir -p $(BRANCH)
	sed -e 's/^XFILTER_R_1 .*/VTIE BIAS_F BIAS_P 0/' -e '/^XFILTER_R_[0-9]* /d' $< > $@
	@test "$$(grep -c '^VTIE ' $@)" = 1 || { echo "branch-noise: no XFILTER_R_1 line in $<"; rm -f $@; exit 1; }

$(BRANCH)/noise.txt: benches/branch/noise.sp cells/iref.spice
$(BRANCH)/noise_unfiltered.txt: benches/branch/noise_unfiltered.sp $(BRANCH)/iref_unfiltered.spice
$(NOISE_RUNS): $(BRANCH)/%.txt: benches/branch/reference.inc benches/branch/noise.inc $(SCHEMATICS)
	@mkdir -p $(BRANCH)
	@rm -f $@
	ngspice -b benches/branch/$*.sp > $(BRANCH)/$*.out 2>&1 || { tail -20 $(BRANCH)/$*.out; exit 1; }

branch-supply:
	$(MAKE) --no-print-directory -j2 $(SUPPLY_RUNS)
	@tclsh checks/branch.tcl --supply $(BRANCH); test $$? -ne 1

branch-headroom: size
	$(MAKE) --no-print-directory -j2 $(HEADROOM_RUNS)
	@tclsh checks/branch.tcl --headroom $(BRANCH) --sizing $(SIZING); test $$? -ne 1

branch-noise: size
	$(MAKE) --no-print-directory -j2 $(NOISE_RUNS)
	@tclsh checks/branch.tcl --noise $(BRANCH) --sizing $(SIZING); test $$? -ne 1

test-branch:
	@mkdir -p build/tests
	tclsh tests/branch.test

# The reference's benches on the schematics, with the ring as five headers
# into a fixed VR (doc/iref.rst). A point outside its limit is printed as a
# miss row and lets the target pass; a run that cannot be read fails.
IREF := build/iref
IREF_CHECK := $(PYTHON_EXE) benches/iref/reference.py
IREF_CORNERS := tt ss ff sf fs
IREF_POINTS := tt ss ff sf fs ss_high ff_cold ramp_ss ramp_tt ramp_ff
IREF_LAW_RUNS := $(IREF_CORNERS:%=$(IREF)/law_%.out)
IREF_START_RUNS := $(IREF_POINTS:%=$(IREF)/start_%.out)
IREF_FAULT := $(IREF)/fault

iref-law: size schematics
	@mkdir -p $(IREF)
	$(MAKE) --no-print-directory -j2 $(IREF_LAW_RUNS)
	@status=0; $(IREF_CHECK) law --runs $(IREF) --law $(SIZING)/law.txt --misses $(IREF)/law_misses.txt \
		|| status=$$?; test $$status = 0 -o $$status = 2

iref-start: size schematics
	@mkdir -p $(IREF)
	$(MAKE) --no-print-directory -j2 $(IREF_START_RUNS)
	@status=0; $(IREF_CHECK) start --runs $(IREF) --predictions $(SIZING)/predictions.txt --misses $(IREF)/start_misses.txt \
		|| status=$$?; test $$status = 0 -o $$status = 2

# Settling from EN at every point of the current row and at the crossings.
# The decks come from the point table of benches/iref/reference.py.
IREF_SETTLE := $(IREF)/settle

iref-settle: size schematics
	@rm -f $(IREF_SETTLE)/settle_*.sp
	$(IREF_CHECK) decks --runs $(IREF_SETTLE)
	@runs="$$(ls $(IREF_SETTLE)/settle_*.sp | sed 's/\.sp$$/.out/')"; test -n "$$runs" || { echo "iref-settle: no decks"; exit 1; }; \
	$(MAKE) --no-print-directory -j2 $$runs
	@status=0; $(IREF_CHECK) settle --runs $(IREF_SETTLE) --misses $(IREF)/settle_misses.txt \
		|| status=$$?; test $$status = 0 -o $$status = 2

$(IREF_SETTLE)/settle_%.out: $(IREF_SETTLE)/settle_%.sp benches/iref/settle.inc benches/iref/reference.inc $(SCHEMATICS) cells/iref.spice
	@rm -f $@ $(IREF_SETTLE)/settle_$*.wave
	ngspice -b $< > $@ 2>&1 || { tail -20 $@; exit 1; }

# The preset study: the reference from EN with its nodes held at their DC
# values by ideal switches (outside make test, doc/iref.rst)
IREF_PRESET := $(IREF)/preset
IREF_PRESET_STUDY := $(PYTHON_EXE) benches/iref/preset.py

iref-preset: schematics
	rm -rf $(IREF_PRESET)
	$(IREF_PRESET_STUDY) ops --runs $(IREF_PRESET)
	@runs="$$(ls $(IREF_PRESET)/op_*.sp | sed 's/\.sp$$/.out/')"; test -n "$$runs" || { echo "iref-preset: no DC decks"; exit 1; }; \
	$(MAKE) --no-print-directory -j2 $$runs
	$(IREF_PRESET_STUDY) decks --runs $(IREF_PRESET)
	@runs="$$(ls $(IREF_PRESET)/*.sp | grep -v '/op_' | sed 's/\.sp$$/.out/')"; test -n "$$runs" || { echo "iref-preset: no decks"; exit 1; }; \
	$(MAKE) --no-print-directory -j2 $$runs
	$(IREF_PRESET_STUDY) check --runs $(IREF_PRESET) | tee $(IREF_PRESET)/study.txt

$(IREF_PRESET)/%.out: $(IREF_PRESET)/%.sp benches/iref/preset.inc benches/iref/preset_op.inc benches/iref/reference.inc $(SCHEMATICS)
	@rm -f $@ $(IREF_PRESET)/$*.wave
	ngspice -b $< > $@ 2>&1 || { tail -20 $@; exit 1; }

# The law bench on a patched copy of benches/, cells/ and design/, never on
# the working tree
iref-fault: size
	rm -rf $(IREF_FAULT)
	@mkdir -p $(IREF_FAULT)/tree
	cp -r benches cells design $(IREF_FAULT)/tree/
	patch -s -p1 -d $(IREF_FAULT)/tree < tests/faults/hbt_ratio_1to1.patch
	cd $(IREF_FAULT)/tree && tclsh design/ringosc/schematics.tcl
	@mkdir -p $(IREF_FAULT)/tree/$(IREF)
	$(MAKE) --no-print-directory -j2 -C $(IREF_FAULT)/tree -f $(CURDIR)/Makefile $(IREF_LAW_RUNS)
	@status=0; $(IREF_CHECK) fault --runs $(IREF_FAULT)/tree/$(IREF) --law $(SIZING)/law.txt \
		--npn $(IREF_FAULT)/tree/cells/iref_npn.spice --misses $(IREF)/fault_misses.txt \
		|| status=$$?; test $$status = 0 -o $$status = 2

$(IREF)/law_%.out: benches/iref/law_%.sp benches/iref/law.inc benches/iref/reference.inc $(SCHEMATICS) cells/iref.spice
	@rm -f $@
	ngspice -b $< > $@ 2>&1 || { tail -20 $@; exit 1; }

$(IREF)/start_%.out: benches/iref/start_%.sp benches/iref/start.inc benches/iref/ramp.inc benches/iref/reference.inc $(SCHEMATICS) cells/iref.spice
	@rm -f $@ $(IREF)/start_$*.wave
	ngspice -b $< > $@ 2>&1 || { tail -20 $@; exit 1; }

# Settling of the reference loop against the sizing script's time constant
# (doc/sizing.rst), on a copy of the reference with a sense source on
# CORE_A's drain and a current pulse into PCORE
IREF_LOOP_RUNS := $(SIZING_CORNERS:%=$(IREF)/loop_%.out) $(IREF)/loop_ff_cold.out

$(IREF)/iref_loop.spice: cells/iref.spice
	@mkdir -p $(IREF)
	sed -e 's/^\.subckt iref VDD VSS EN BIAS_P BIAS_F$$/.subckt iref_loop VDD VSS EN BIAS_P BIAS_F inject=0/' \
		-e 's/^\.ends iref$$/.ends iref_loop/' -e 's/^XCORE_A A PCORE /XCORE_A CORE_A_SENSE PCORE /' \
		-e '/^XCC /a VCORE_A CORE_A_SENSE A 0\nIINJECT VDD PCORE pulse(0 {inject} 20n 0.1n 0.1n 1n 1)' $< > $@
	@for line in '^\.subckt iref_loop ' '^\.ends iref_loop$$' '^XCORE_A CORE_A_SENSE ' '^VCORE_A ' '^IINJECT '; do \
		test "$$(grep -c "$$line" $@)" = 1 || { echo "iref-loop: $$line not once in $@"; rm -f $@; exit 1; }; done

$(IREF)/loop_%.out: benches/iref/loop_%.sp benches/iref/loop.inc $(IREF)/iref_loop.spice $(SCHEMATICS)
	@rm -f $@ $(IREF)/loop_$*.wave
	ngspice -b $< > $@ 2>&1 || { tail -20 $@; exit 1; }

iref-loop: size schematics
	@mkdir -p $(IREF)
	$(MAKE) --no-print-directory -j2 $(IREF_LOOP_RUNS)
	@status=0; $(PYTHON_EXE) checks/cross_check.py loop --runs $(IREF) --predictions $(SIZING)/predictions.txt \
		--misses $(IREF)/loop_misses.txt || status=$$?; test $$status = 0 -o $$status = 2

# The chain at TT from its DC point against the sizing script's ring
RING_CHECK := build/ring_check

$(RING_CHECK)/ring_check.txt: benches/sizing/ring_check.sp $(SCHEMATICS) $(BLOCK_SCHEMATICS)
	@mkdir -p $(RING_CHECK)
	@rm -f $@
	ngspice -b $< > $(RING_CHECK)/ring_check.out 2>&1 || { tail -20 $(RING_CHECK)/ring_check.out; exit 1; }

ring-check: size schematics
	$(MAKE) --no-print-directory $(RING_CHECK)/ring_check.txt
	@status=0; $(PYTHON_EXE) checks/cross_check.py ring --run $(RING_CHECK)/ring_check.txt \
		--predictions $(SIZING)/predictions.txt --misses $(RING_CHECK)/misses.txt || status=$$?; \
		test $$status = 0 -o $$status = 2

# Drift window study of design review DR5, at FF, 125 C, 1.32 V and SS,
# -40 C, 1.08 V: the drift bench's runs stretched to 150 ns
BLOCK := build/block
WINDOW_CORNERS := ff ss
WINDOW_RUNS := $(WINDOW_CORNERS:%=$(BLOCK)/window/%.out)

$(BLOCK)/window/%.out: benches/block/window_%.sp benches/block/window.inc benches/block/cells.inc $(SCHEMATICS) $(BLOCK_SCHEMATICS)
	@mkdir -p $(BLOCK)/window/$*
	@rm -f $@ $(BLOCK)/window/$*/*.txt
	ngspice -b $< > $@ 2>&1 || { tail -20 $@; exit 1; }

# The osc window against the block settled at 350 to 400 ns (design review
# L11): every point of the current row and TT in window-settle, outside
# make test for its time, and two points in window-settle-two
WINDOW_SETTLE := $(BLOCK)/settle
WINDOW_SETTLE_TWO := fs_-40_1.08 ss_125_1.08

$(WINDOW_SETTLE)/%.out: $(WINDOW_SETTLE)/%.sp benches/block/settle.inc benches/block/cells.inc $(SCHEMATICS) $(BLOCK_SCHEMATICS)
	@rm -f $@ $(WINDOW_SETTLE)/$*/osc.txt
	ngspice -b $< > $@ 2>&1 || { tail -20 $@; exit 1; }

window-settle window-settle-two: schematics
	@rm -f $(WINDOW_SETTLE)/*.sp
	$(PYTHON_EXE) benches/block/measure.py settle-decks --dir $(WINDOW_SETTLE)
	@points="$(if $(filter window-settle-two,$@),$(WINDOW_SETTLE_TWO),$$(cd $(WINDOW_SETTLE) && ls *.sp | sed 's/\.sp$$//'))"; \
	test -n "$$points" || { echo "$@: no decks"; exit 1; }; \
	$(MAKE) --no-print-directory -j2 $$(for point in $$points; do echo $(WINDOW_SETTLE)/$$point.out; done) || exit 1; \
	rm -f $(WINDOW_SETTLE)/misses.txt; \
	for point in $$points; do \
		echo "$@: $$point"; status=0; \
		$(PYTHON_EXE) benches/block/measure.py settle --dir $(WINDOW_SETTLE)/$$point > $(WINDOW_SETTLE)/$$point.txt || status=$$?; \
		cat $(WINDOW_SETTLE)/$$point.txt; \
		test $$status = 0 -o $$status = 2 || exit 1; \
		sed -n "s/^miss: /miss:window_settle:$$point  /p" $(WINDOW_SETTLE)/$$point.txt >> $(WINDOW_SETTLE)/misses.txt; \
	done

drift-window: schematics
	$(MAKE) --no-print-directory -j2 $(WINDOW_RUNS)
	@status=0; for corner in $(WINDOW_CORNERS); do \
		echo "drift-window: $$corner"; \
		$(PYTHON_EXE) benches/block/measure.py window --dir $(BLOCK)/window/$$corner || status=$$?; \
		test $$status = 0 -o $$status = 2 || exit 1; \
	done

test-block:
	@mkdir -p build/tests
	$(PYTHON_EXE) tests/block.py

test-cross-check:
	@mkdir -p build/tests
	$(PYTHON_EXE) tests/cross_check.py

test-iref:
	@mkdir -p build/tests
	$(PYTHON_EXE) tests/iref.py

# The two slicer candidates in the chain of reference, headers and ring5
# (doc/slicer.rst), outside make test. The checker exits 2 when a figure
# misses its limit, which is listed and lets the run go on, and 1 when a
# run cannot be read, which stops it.
SLICER := build/slicer
SLICER_CANDIDATES := inverter pair
SLICER_POINTS := mismatch tt ss sf fs
SLICER_RUNS := $(foreach point,$(SLICER_POINTS),$(SLICER_CANDIDATES:%=$(SLICER)/%_$(point).out))

slicer-compare: schematics
	@mkdir -p $(SLICER)
	$(MAKE) --no-print-directory -j2 $(SLICER_RUNS)
	@status=0; $(PYTHON_EXE) benches/slicer/compare.py --runs $(SLICER) || status=$$?; test $$status = 0 -o $$status = 2

$(SLICER)/%.out: benches/slicer/%.sp $(wildcard benches/slicer/*.inc) benches/iref/reference.inc $(SCHEMATICS) $(BLOCK_SCHEMATICS)
	@rm -f $@ $(SLICER)/$*.txt $(SLICER)/$*.wave $(SLICER)/$*_*.wave
	ngspice -b $< > $@ 2>&1 || { tail -20 $@; exit 1; }

test-slicer:
	@mkdir -p build/tests
	$(PYTHON_EXE) tests/slicer.py

# The chain's pushing against the same headers and ring with an ideal BIAS_P
# current, at the push points (doc/chain.rst). The checker exits 2 when a
# figure misses its limit, which is listed and lets the run go on, and 1
# when a run cannot be read, which stops it.
CHAIN := build/chain
CHAIN_CORNERS := tt ss ff
CHAIN_RUNS := $(CHAIN_CORNERS:%=$(CHAIN)/push_%.out)

$(CHAIN)/push_%.out: benches/chain/push_%.sp benches/chain/push.inc $(SCHEMATICS) $(BLOCK_SCHEMATICS)
	@mkdir -p $(CHAIN)
	@rm -f $@ $(CHAIN)/$*.txt $(CHAIN)/$*_*.txt
	ngspice -b $< > $@ 2>&1 || { tail -20 $@; exit 1; }

chain-push: size schematics
	$(MAKE) --no-print-directory -j2 $(CHAIN_RUNS)
	@status=0; $(PYTHON_EXE) checks/chain_push.py --runs $(CHAIN) --predictions $(SIZING)/predictions.txt \
		--table $(CHAIN)/table.txt || status=$$?; \
		test $$status = 0 -o $$status = 2

test-chain:
	@mkdir -p build/tests
	$(PYTHON_EXE) tests/chain_push.py

# Which devices set the frequency's mismatch sigma (doc/chain_sigma.rst),
# outside make test: the chain at tt, 27 C, 1.2 V under seeds 1 to 20 with
# the mismatch of one group of devices at a time. The script writes a copy
# of the cells and a deck for each run, rewriting only those that change,
# and each deck names a digest of its copies. The 382 runs take about 140
# CPU minutes, 70 minutes on two jobs.
CHAIN_SIGMA := build/chain_sigma
CHAIN_SIGMA_SCRIPT := $(PYTHON_EXE) benches/chain/sigma.py

$(CHAIN_SIGMA)/%.out: $(CHAIN_SIGMA)/decks/%.sp benches/chain/sigma.inc
	@rm -f $@ $(CHAIN_SIGMA)/$*.txt $(CHAIN_SIGMA)/$*_dc.txt
	ngspice -b $< > $(CHAIN_SIGMA)/$*.log 2>&1 || { tail -20 $(CHAIN_SIGMA)/$*.log; exit 1; }
	@mv $(CHAIN_SIGMA)/$*.log $@

chain-sigma: schematics
	@mkdir -p $(CHAIN_SIGMA)
	$(CHAIN_SIGMA_SCRIPT) decks --out $(CHAIN_SIGMA)
	$(MAKE) --no-print-directory -j2 $$($(CHAIN_SIGMA_SCRIPT) runs --out $(CHAIN_SIGMA))
	$(CHAIN_SIGMA_SCRIPT) table --out $(CHAIN_SIGMA) --table $(CHAIN_SIGMA)/table.txt

test-chain-sigma:
	@mkdir -p build/tests
	$(PYTHON_EXE) tests/chain_sigma.py

# The chain's drift against 27 C at every corner (doc/chain_drift.rst). The
# checker exits 2 when a point misses the row, which is listed and lets the
# run go on, and 1 when a run cannot be read, which stops it.
CHAIN_DRIFT := $(CHAIN)/drift
CHAIN_DRIFT_CORNERS := tt ss ff sf fs
CHAIN_DRIFT_RUNS := $(CHAIN_DRIFT_CORNERS:%=$(CHAIN_DRIFT)/%.out)
CHAIN_DRIFT_CHECK := $(PYTHON_EXE) checks/chain_drift.py

$(CHAIN_DRIFT)/%.out: benches/chain/drift_%.sp benches/chain/drift.inc benches/chain/circuit.inc $(SCHEMATICS) $(BLOCK_SCHEMATICS)
	@mkdir -p $(CHAIN_DRIFT)
	@rm -f $@ $(CHAIN_DRIFT)/$*.txt $(CHAIN_DRIFT)/$*_*.txt
	ngspice -b $< > $@ 2>&1 || { tail -20 $@; exit 1; }

chain-drift: schematics
	$(MAKE) --no-print-directory -j2 $(CHAIN_DRIFT_RUNS)
	@status=0; $(CHAIN_DRIFT_CHECK) --runs $(CHAIN_DRIFT) --table $(CHAIN_DRIFT)/table.txt || status=$$?; \
		test $$status = 0 -o $$status = 2

# The tt deck on a patched copy of benches/, cells/ and design/ with the
# HBTs at 1:1 (design review DR4), outside make test, whose CI budget the
# five drift decks nearly fill. The target passes only when the drift
# misses the row at some point.
CHAIN_FAULT := $(CHAIN)/fault

chain-drift-fault:
	rm -rf $(CHAIN_FAULT)
	@mkdir -p $(CHAIN_FAULT)/tree
	cp -r benches cells design $(CHAIN_FAULT)/tree/
	patch -s -p1 -d $(CHAIN_FAULT)/tree < tests/faults/hbt_ratio_1to1.patch
	cd $(CHAIN_FAULT)/tree && tclsh design/ringosc/schematics.tcl
	@test "$$(grep -c '^XQ2_' $(CHAIN_FAULT)/tree/cells/iref_npn.spice)" = 1 \
		|| { echo "chain-drift-fault: the faulted iref_npn has more than one Q2 unit"; exit 1; }
	$(MAKE) --no-print-directory -C $(CHAIN_FAULT)/tree -f $(CURDIR)/Makefile $(CHAIN_DRIFT)/tt.out
	$(CHAIN_DRIFT_CHECK) --fault --runs $(CHAIN_FAULT)/tree/$(CHAIN_DRIFT) --table $(CHAIN_FAULT)/table.txt

# The long start check of design review R3.2 at ff, 1.32 V, at 125 and
# 27 C, outside make test: about 70 minutes on two cores
CHAIN_LONG := $(CHAIN)/drift_long
CHAIN_LONG_TEMPERATURES := 125 27
CHAIN_LONG_RUNS := $(CHAIN_LONG_TEMPERATURES:%=$(CHAIN_LONG)/%.out)

$(CHAIN_LONG)/%.out: benches/chain/drift_long_%.sp benches/chain/drift_long.inc benches/chain/circuit.inc $(SCHEMATICS) $(BLOCK_SCHEMATICS)
	@rm -rf $@ $(CHAIN_LONG)/$*
	@mkdir -p $(CHAIN_LONG)/$*
	ngspice -b $< > $@ 2>&1 || { tail -20 $@; exit 1; }

chain-drift-long: schematics
	$(MAKE) --no-print-directory -j2 $(CHAIN_LONG_RUNS)
	@status=0; $(CHAIN_DRIFT_CHECK) --long --runs $(CHAIN_LONG) --table $(CHAIN_LONG)/table.txt || status=$$?; \
		test $$status = 0 -o $$status = 2

test-chain-drift:
	@mkdir -p build/tests
	$(PYTHON_EXE) tests/chain_drift.py

test-sizing: size
	@mkdir -p build/tests
	tclsh tests/sizing.test

test: test-schematics test-slicer test-library test-extblock test-guard check-guard test-figures test-sizing ring-push test-branch branch-supply branch-headroom branch-noise test-iref iref-law iref-start iref-settle iref-fault test-cross-check ring-check iref-loop test-block drift-window window-settle-two test-chain chain-push test-chain-sigma test-chain-drift signoff

clean:
	rm -rf build
