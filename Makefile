# Clutchbuffer build: netlists, tests and sign-off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3

CELLS := control reference input_core summing output_stage
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist test follower signoff sim crossings check clean

all: netlist

netlist: $(NETLISTS)

# xschem exits without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

test: netlist
	$(PYTHON) -m pytest -q tests

follower: netlist
	signoff sim signoff/clutchbuffer.toml follower --corner tt

sim: netlist
	signoff sim signoff/clutchbuffer.toml $(BENCH) --corner $(or $(CORNER),tt)

# the corner crossings outside CI, one run each, recorded in doc/crossings.md
CROSSINGS := ss_hot_low ss_hot_high ff_cold_low ff_cold_high ff_hot_low ss_cold_bcs ff_hot_wcs
CROSSING_BENCHES := follower gm startup wakeup loop offset

crossings: netlist
	@rm -rf build/crossings
	@mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  log=build/crossings/$$bench.$$corner.log; \
	  signoff sim benches/crossings.toml $$bench --corner $$corner -j 4 \
	    --out build/crossings/$$bench.$$corner > $$log 2>&1; rc=$$?; \
	  if ! grep -q '^row ' $$log || grep '^row ' $$log | grep -v -q -E ', (met|missed) on '; then \
	    echo "$$bench at $$corner did not run (exit $$rc)" >> build/crossings/errors.txt; \
	  elif [ $$rc -ne 0 ] && ! grep -q -E '^row [a-z_]+, missed on ' $$log; then \
	    echo "$$bench at $$corner failed without a missed row (exit $$rc)" >> build/crossings/errors.txt; \
	  fi; \
	done; done
	grep -h -E '^(row|[a-z]+ [a-z_]+:)' build/crossings/*.log > build/crossings/summary.txt
	@cat build/crossings/summary.txt
	@if [ -s build/crossings/errors.txt ]; then cat build/crossings/errors.txt; exit 1; fi

signoff: netlist
	signoff run signoff/clutchbuffer.toml

# the CI job: tests, the whole sign-off, and the open items
check: test
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/clutchbuffer.toml

clean:
	rm -rf build
