# Cinola: build netlists, run the project tests and the sign-off
SHELL := /bin/bash
XSCHEM ?= xschem
TCLSH ?= tclsh
CELLS := cinola_core cinola_bias cinola_det cinola_cmp cinola_buf
BENCH ?= osc
CORNER ?= tt

.PHONY: all cells ctrl test check signoff sim wake clean

all: cells ctrl layout merged model

include mk/ctrl.mk
include mk/meas.mk
include mk/layout.mk
include mk/crossings.mk
include mk/logic.mk
include mk/flow.mk
include mk/model.mk
include mk/doc.mk
include mk/plots.mk

# SCHEMATIC NETLISTS
cells: $(CELLS:%=build/cells/%.spice)

build/cells/%.spice: cells/%.sch cells/xschemrc
	@mkdir -p build/cells $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile cells/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# TESTS AND SIGN-OFF
test:
	$(TCLSH) tests/run.tcl

# Every ngspice run is one thread. Jobs beyond the core count only share the
# cores and stretch each run, so the sign-off runs one job a core.
SIGNOFF_JOBS ?= $(shell nproc)

signoff: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; \
	done

# what CI runs: the project tests, then the sign-off of every configuration
check: all
	$(MAKE) test
	$(MAKE) signoff

sim: all
	signoff sim signoff/cinola.toml $(BENCH) --corner $(CORNER)

# the main job: the whole circuit waking from power-down and showing the spin step at typical
wake: all
	signoff sim signoff/cinola.toml top_spin --corner tt

clean:
	rm -rf build
