# ==============================================================================
# Makefile    Bravtr benches, tests and sign-off
# ==============================================================================

CONFIG   := signoff/bravtr.toml
BENCHES  := vref tc trim line psrr ripple startup idd tc_rtc loop
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON   ?= python3

.PHONY: all check test signoff layout kit crossings headroom isub nodeset clean

# ------------------------------------------------------------------------------
# Benches at the typical corner
# ------------------------------------------------------------------------------
all: layout
	@set -e; for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt > build/$$bench.tt.txt 2>&1 || \
	    { cat build/$$bench.tt.txt; exit 1; }; \
	done
	@{ echo "row,where,value,unit,netlist"; for bench in $(BENCHES); do \
	  tail -n +2 build/signoff/bravtr.sim.$$bench/spec/values.csv; done; } | column -t -s,

all: | build
build:
	mkdir -p build

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	$(MAGIC) layout/bravtr.tcl > build/layout.log 2>&1 || { cat build/layout.log; exit 1; }
	@grep "^bravtr:" build/layout.log
	@test -s build/gds/bravtr.gds

layout: | build

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
check: test layout signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

test:
	$(PYTHON) -m unittest discover -s tests -v

signoff:
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# ------------------------------------------------------------------------------
# Records outside CI
# ------------------------------------------------------------------------------
kit:
	@for corner in tt slow_cold fast_hot; do \
	  signoff sim $(CONFIG) kit --corner $$corner || exit 1; \
	done

crossings: layout
	@for corner in ss_rlow_cold ss_rlow_hot ff_rhigh_cold ff_rhigh_hot; do \
	  signoff sim benches/crossings.toml startup --corner $$corner || exit 1; \
	done

headroom:
	signoff sim $(CONFIG) headroom --corner slow_cold --schematic

# substrate current of the output cascodes at the top of the supply range
isub:
	@for corner in tt slow_cold fast_hot; do \
	  signoff sim $(CONFIG) headroom --corner $$corner --schematic --at vdd=5.5 || exit 1; \
	done

# rerun after any change to the cells
nodeset:
	$(PYTHON) benches/nodeset.py

clean:
	rm -rf build
