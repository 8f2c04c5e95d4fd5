# artpulse

SHELL := /bin/bash
XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := ppm_splitter delay_line impulse_gen switched_source bias_mirror
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
CORNER ?= typical

.PHONY: all netlist test check prbs sim stimulus tune crossings rate clean

all: netlist

netlist: $(NETLISTS)

# xschem exits 1 with no netlist when several start at once without these
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@ || { echo "error: xschem wrote no netlist for $<" >&2; exit 1; }

# ngspice start-up file for the kit's compiled models
build/spiceinit/.spiceinit:
	@mkdir -p $(@D)
	{ echo "set num_threads=1"; echo "set ng_nomodcheck"; \
	  for f in $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $$f"; done; } > $@

# Each corner's 100 ps setting, found by the tap search one corner a job and
# written to benches/tuning.inc, which is committed. CI only checks the table.
TUNE_CORNERS := typical,slow_hot,slow_cold,fast_cold,fast_hot

tune: netlist layout
	@mkdir -p build/tune
	set -o pipefail; signoff sim benches/tune.toml tap_search --corner $(TUNE_CORNERS) -j 5 --out build/tune/signoff \
	  | tee build/tune/search.txt
	tclsh benches/tap_timing.tcl table signoff/artpulse.limits.toml build/tune/search.txt > build/tune/tuning.inc
	mv build/tune/tuning.inc benches/tuning.inc

# The crossings of the ranges, each with its own VTUNE, outside CI; the
# figures go by hand into doc/notes/crossings.md
crossings: netlist layout
	tclsh benches/crossings.tcl build/crossings fast_hot_low slow_hot_bcs fast_cold_wcs

# PRBS stimulus, generated and committed
stimulus:
	tclsh benches/prbs.tcl stimulus > benches/prbs_stimulus.inc
	tclsh benches/prbs.tcl stimulus 2e-9 > benches/prbs_stimulus_500mhz.inc
	tclsh benches/prbs.tcl stimulus 4e-9 > benches/prbs_stimulus_250mhz.inc

# PPM with every tap enabled at a high trigger rate, outside CI:
# make rate RATE=500mhz CORNER=slow_hot (or RATE=250mhz)
RATE ?= 500mhz
rate: netlist layout
	signoff sim benches/rate.toml ppm_$(RATE) --corner $(CORNER) --out build/rate/$(RATE)_$(CORNER)

# measurement script tests
test:
	tclsh tests/run.tcl

# the whole check that CI runs
check: test netlist layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done
	@echo "== open items (signoff/pending)"
	@grep -v '^#' signoff/pending | sed '/^$$/d'

# the main job: the whole transmitter with the PRBS at one corner, and its plot
prbs: netlist layout
	signoff sim signoff/artpulse.toml prbs_ook --corner $(CORNER)
	signoff sim signoff/artpulse.toml prbs_ppm --corner $(CORNER)
	tclsh benches/plot.tcl $(CORNER) build/plots/prbs_$(CORNER).png

# one bench at one corner while designing: make sim BENCH=impulse CORNER=slow_hot
sim: netlist layout
	@test -n "$(BENCH)" || { echo "error: name the bench, as in make sim BENCH=impulse CORNER=slow_hot" >&2; exit 2; }
	signoff sim signoff/artpulse.toml $(BENCH) --corner $(CORNER)

# block testbenches, outside CI: make block-NAME runs benches/blocks/NAME.sp at typical
block-%: build/spiceinit/.spiceinit $(patsubst xschem/%.sch,build/xschem/%.spice,$(wildcard xschem/*.sch))
	@mkdir -p build/blocks
	SPICE_USERINIT_DIR=$(CURDIR)/build/spiceinit ngspice -b benches/blocks/$*.sp 2>&1 | tee build/blocks/$*.log

clean:
	rm -rf build

# Monte Carlo of delay_line or impulse_gen alone, outside CI: make mc-delay_line MC_GROUP=buffer
MC_GROUP ?= all
MC_SAMPLES ?= 30
MC_JOBS ?= 2
MC_VTUNE ?= 0.516
mc-%: build/spiceinit/.spiceinit build/xschem/delay_line.spice build/xschem/impulse_gen.spice
	@mkdir -p build/mc
	set -o pipefail; tclsh benches/blocks/montecarlo.tcl $* -group $(MC_GROUP) -samples $(MC_SAMPLES) -jobs $(MC_JOBS) -vtune $(MC_VTUNE) | tee build/mc/$*_$(MC_GROUP).txt

# drawn delay line: batch Magic with the kit's generators, GDS under build/layout
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout layout-plot
layout: build/layout/delay_line.gds
build/layout/delay_line.gds: layout/delay_line.tcl layout/geometry.tcl build/xschem/delay_line.spice
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/delay_line.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep -E '^delay_line:|rror' $(@D)/magic.log || true
	@test -s $@

# picture of the drawn cell for doc/notes/layout.md
PYTHON_EXE ?= python3
layout-plot: build/layout/delay_line.gds
	$(PYTHON_EXE) layout/plot.py $< doc/plots/delay_line_layout.png
