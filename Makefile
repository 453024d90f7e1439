# ==============================================================================
# Makefile    Bravtr benches, tests and sign-off
# ==============================================================================

CONFIG   := signoff/bravtr.toml
BENCHES  := vref tc trim line psrr ripple ripple_square line_step startup idd tc_rtc loop \
            bor_ramp bor_release bor_dip bor_step bor_low bor_recover bor_powerup bor_valid
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON   ?= python3
JOBS     ?= $(shell nproc)

.PHONY: all check test signoff layout kit crossings headroom isub steps square transfer bor_slow nodeset clean

# ------------------------------------------------------------------------------
# Benches at the typical corner
# ------------------------------------------------------------------------------
# The mismatch rows are left out here, and run in make signoff.
all: layout
	@signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/tt \
	  > build/tt.txt 2>&1 || { cat build/tt.txt; exit 1; }
	@column -t -s, build/tt/spec/values.csv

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
	@test -s build/lef/bravtr.lef

layout: | build

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
check: test model layout signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

test:
	$(PYTHON) -m unittest discover -s tests -v

signoff:
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------
# Drawn from the last full sign-off run of $(CONFIG), which make check leaves.
SIGNED := build/signoff/bravtr

.PHONY: datasheet
datasheet:
	@test -s $(SIGNED)/report.json -a -s $(SIGNED)/spec/values.csv || \
	  { echo "datasheet: no complete sign-off run in $(SIGNED), run make check first" >&2; exit 1; }
	$(PYTHON) doc/datasheet_plots.py $(SIGNED)/spec

# ------------------------------------------------------------------------------
# Behavioural model
# ------------------------------------------------------------------------------
MODEL_PARAMS := tests/cases/model_params.txt

.PHONY: model

# The testbench must pass on the hand-written parameters, and the sweep must
# stop on a garbled line, a missing name and a file that does not exist.
model:
	@mkdir -p build/model
	@iverilog -g2012 -o build/model/bench model/bravtr_model.sv model/bravtr_model_tb.sv
	@iverilog -g2012 -o build/model/sweep model/bravtr_model.sv model/bravtr_sweep.sv
	@echo "model bench, $(MODEL_PARAMS):"
	@vvp -n build/model/bench +params=$(MODEL_PARAMS) > build/model/bench.log 2>&1 || \
	  { cat build/model/bench.log; exit 1; }
	@grep -E "^(check|model bench)" build/model/bench.log
	@grep -q "^model bench: PASS" build/model/bench.log
	@vvp -n build/model/sweep +params=$(MODEL_PARAMS) +out=build/model/sweep.csv \
	  > build/model/sweep.log 2>&1 || { cat build/model/sweep.log; exit 1; }
	@echo "model sweep, $(MODEL_PARAMS): $$(( $$(wc -l < build/model/sweep.csv) - 1 )) points"
	@for bad in garbled missing absent; do \
	  case $$bad in \
	    garbled) what="garbled line";; \
	    missing) what="missing name";; \
	    absent)  what="missing file";; \
	  esac; \
	  file=tests/cases/model_params_$$bad.txt; \
	  log=build/model/$$bad.log; \
	  if vvp -n build/model/sweep +params=$$file +out=build/model/$$bad.csv > $$log 2>&1; then \
	    echo "model sweep, $$what: ran to the end, must stop"; exit 1; \
	  fi; \
	  grep -q "^FATAL: .*$$file" $$log || { cat $$log; exit 1; }; \
	  echo "model sweep, $$what: stopped, $$(grep -m1 '^FATAL' $$log | cut -d' ' -f4-)"; \
	done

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

# 2.5 V supply steps in 100 ns, 5.5 to 3.0 V and back, extracted
STEP_FAST := --at vdd=5.5 --at step_v=2.5 --at edge=100n --at first=600u --at hold=600u --at grid=0.05u

steps: layout
	signoff sim $(CONFIG) line_step_fast --corner tt,slow_cold,fast_hot $(STEP_FAST) --out build/steps -j 3

# square supply ripple at the ends of a buck's switching range, extracted
square: layout
	signoff sim $(CONFIG) ripple_square --corner tt,slow_cold,fast_hot --at ripple_freq=300k,3meg --out build/square -j 3

# supply transfer to the tap and to VREF, and the 1 Hz rejection at fast_hot
# at 4.0 V as well as at its own 5.5 V, extracted
transfer: layout
	signoff sim $(CONFIG) transfer --corner tt,slow_cold,fast_hot --at code=16,31 --out build/transfer -j 3
	signoff sim $(CONFIG) psrr --corner fast_hot --at vdd=4.0,5.5 --at code=31 --out build/psrr_supply -j 2

# bor_low's deep ramp at 0.1 V/ms, 52 ms of simulated time at each corner
bor_slow: layout
	signoff sim $(CONFIG) bor_low_slow --corner tt,slow_cold,fast_hot --at vdd=3.6 --at rate=100 --at grid=2u \
	  --out build/bor_slow -j 3

# rerun after any change to the cells
nodeset:
	$(PYTHON) benches/nodeset.py

clean:
	rm -rf build
