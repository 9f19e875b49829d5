PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
STAIRCASE_LOG := build/signoff/foysar.sim.staircase_schematic/spec/staircase_schematic/typical/command.log

.PHONY: all setup netlists layout layout-plot test signoff check staircase plots clean crossings threshold-check

all: netlists

setup:
	bash tools/setup.sh

netlists: $(NETLISTS) build/netlist/quantizer.spice

layout: build/layout/quantizer.gds

# Magic leaves EXTBlock out of the rppd, so it is added to the GDS afterwards
build/layout/quantizer.gds: $(wildcard layout/*.tcl) layout/extblock.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/quantizer.tcl </dev/null >build/layout/magic.log 2>&1 \
	|| { tail -20 build/layout/magic.log; exit 1; }
	@grep -q '^quantizer:' build/layout/magic.log || { grep -i -A5 error build/layout/magic.log; exit 1; }
	$${PYTHON_EXE:-python3} layout/extblock.py $@

# doc/quantizer_layout.png: the whole quantizer; doc/quantizer_slice.png: the preamplifier, latch 1 and ready cell 1
layout-plot: build/layout/quantizer.gds
	$${PYTHON_EXE:-python3} tools/plot_layout.py $< doc/quantizer_layout.png --width 1600 --height 260
	$${PYTHON_EXE:-python3} tools/plot_layout.py $< doc/quantizer_slice.png --width 800 --height 700 --window -0.5 -0.5 40 37

# xschem writes the top level as a commented subckt with a closing .end; the benches need a plain subckt
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.raw.spice $< >build/netlist/$*.log 2>&1
	@test -s build/netlist/$*.raw.spice || { cat build/netlist/$*.log; exit 1; }
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/netlist/$*.raw.spice >$@
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

# the quantizer's schematic for LVS and extraction: its SPICE level and the leaf cells below it
build/netlist/quantizer.spice: spice/quantizer.spice build/netlist/preamp.spice build/netlist/latch.spice build/netlist/ready.spice
	sed -e '/^\.include/d' $< >$@
	cat $(filter build/%,$^) >>$@

test: netlists
	python3 -m pytest -q tests

# signoff runs one bench per core, so each bench runs its own decks one at a time; the
# configurations run side by side, so the short one does not wait for the long one. The quantizer
# takes two cores and the converter the rest, so no more ngspice processes run than there are cores.
QUANTIZER_JOBS := 2
CONVERTER_JOBS := $(shell n=$$(( $$(nproc) - $(QUANTIZER_JOBS) )); [ $$n -ge 1 ] && echo $$n || echo 1)

signoff: netlists layout
	@mkdir -p build
	@pids=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  jobs="-j $(CONVERTER_JOBS)"; test $$name = quantizer && jobs="-j $(QUANTIZER_JOBS)"; \
	  FOYSAR_WORKERS=1 signoff run $$config $$jobs >build/$$name.signoff.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

check: setup
	$(MAKE) test
	$(MAKE) signoff

# the typical staircase on the schematic, with its 64 codes
staircase: setup netlists
	signoff sim signoff/foysar.toml staircase_schematic --corner typical
	@sed -n '/^level/,/^abandoned/p' $(STAIRCASE_LOG)

clean:
	rm -rf build

# studies outside CI, each corner and bench in its own folder under build/studies; the logs are read
# into the design review
STUDIES := studies/studies.toml
CROSSINGS := slow_hot fast_low_hot fast_low_cold slow_fast fast_slow slow_short_delay fast_long_delay
CROSSING_BENCHES := settling preamp_gain quantizer driver_settling latch_load boost_hold

crossings: setup netlists
	@mkdir -p build/studies
	@status=0; for corner in $(CROSSINGS); do \
	  signoff sim $(STUDIES) $(CROSSING_BENCHES) --corner $$corner --out build/studies/$$corner \
	    >build/studies/$$corner.log 2>&1 || { echo "$$corner: failed, see build/studies/$$corner.log"; status=1; }; \
	done; exit $$status

# the threshold search against direct decisions, two samples at typical and at fast
threshold-check: setup netlists
	@mkdir -p build/studies
	@for corner in typical fast; do \
	  signoff sim $(STUDIES) threshold_check --corner $$corner --samples 2 --out build/studies/threshold_$$corner \
	    >build/studies/threshold_$$corner.log 2>&1 || exit 1; \
	done

# doc/staircase_typical.png is made here from the last typical staircase run
plots:
	python3 tools/plot_staircase.py $(STAIRCASE_LOG) doc/staircase_typical.png --title "staircase, typical, schematic"
