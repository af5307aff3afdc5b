# Clutchbuffer build: netlists, tests and sign-off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

CELLS := control reference input_core summing output_stage
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist gds merged model test follower signoff sim crossings sweep tracking trim datasheet check clean

all: netlist gds merged model

netlist: $(NETLISTS)

# xschem exits without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

# every block script in layout/ (common.tcl holds their shared helpers)
BLOCKS := $(filter-out common,$(basename $(notdir $(wildcard layout/*.tcl))))
# blocks with rppd, which Magic writes without its EXTBlock marker
RPPD_BLOCKS := input_core

gds: $(BLOCKS:%=build/gds/%.gds)
.PRECIOUS: build/gds/%.gds build/extracted/%.spice

build/gds/%.gds: layout/%.tcl layout/common.tcl layout/extblock.py
	@mkdir -p $(@D)
	@rm -f $@
	LAYOUT_OUT=$(@D) magic -dnull -noconsole -rcfile $(MAGICRC) $< \
	  < /dev/null > $(@D)/$*.log 2>&1 || { tail -20 $(@D)/$*.log; exit 1; }
	@test -s $@ || { tail -20 $(@D)/$*.log; echo "magic wrote no $@"; exit 1; }
	$(if $(filter $*,$(RPPD_BLOCKS)),$(KLAYOUT_PYTHON) layout/extblock.py $@)

# Magic's netlist of each drawn block with its parallel fingers merged, which the
# whole-buffer configuration simulates; the block's own configuration keeps Magic's
merged: $(BLOCKS:%=build/merged/%.spice)

build/extracted/%.spice: build/gds/%.gds build/xschem/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $* > /dev/null
	@test -s $@

build/merged/%.spice: build/extracted/%.spice layout/merge_fingers.py
	@mkdir -p $(@D)
	$(PYTHON) layout/merge_fingers.py $< $@

# the layout pictures in doc/, drawn from the GDS
doc/%_layout.png: build/gds/%.gds layout/render.py
	$(KLAYOUT_PYTHON) layout/render.py $< $@

# the Verilog-A model, compiled for ngspice's OSDI interface
model: build/model/clutchbuffer.osdi

build/model/clutchbuffer.osdi: model/clutchbuffer.va
	@mkdir -p $(@D)
	openvaf $< -o $@

test: netlist
	$(PYTHON) -m pytest -q tests

follower: netlist
	signoff sim signoff/clutchbuffer.toml follower --corner tt

sim: netlist gds merged model
	signoff sim signoff/clutchbuffer.toml $(BENCH) --corner $(or $(CORNER),tt)

# the corner crossings outside CI, one run each, recorded in doc/crossings.md
CROSSINGS := ss_hot_low ss_hot_high ff_cold_low ff_cold_high ff_hot_low ss_cold_bcs ff_hot_wcs
CROSSING_BENCHES := follower gm startup wakeup loop offset

crossings: netlist gds merged model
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

# the R_S/R_R sweep outside CI, on patched copies of the schematic netlists,
# recorded in doc/rs_rr_sweep.md and doc/rs_rr_sweep.png
sweep: netlist
	@rm -rf build/rs_sweep
	$(PYTHON) benches/rs_sweep.py run; status=$$?; \
	  $(PYTHON) benches/rs_sweep.py report && exit $$status

# the shift-tracking runs outside CI on the extracted core, recorded in doc/shift_tracking.md
TRACKING_CORNERS := tt,ss_cold,ff_hot,sf,fs
TRACKING_RUN := signoff sim benches/tracking.toml tracking --corner $(TRACKING_CORNERS) --at vdd=3.0,3.6 -j 2

tracking: netlist gds merged model
	@rm -rf build/tracking
	$(TRACKING_RUN) --out build/tracking > build/tracking.log 2>&1 || { tail -20 build/tracking.log; exit 1; }
	$(PYTHON) benches/tracking.py report build/tracking --expect 10 \
	  --run "$(TRACKING_RUN)" --view "extracted core" > doc/shift_tracking.md

# the trim procedure on 30 seeds at the five corners outside CI, recorded in doc/trim.md;
# a seed takes 5 to 10 minutes with eight running, so TRIM_SEEDS=10 is the short form
TRIM_SEEDS ?= 30
TRIM_RUN := signoff sim signoff/clutchbuffer.toml trim --corner tt,ss_cold,ff_hot,sf,fs --samples $(TRIM_SEEDS) -j 8

trim: netlist gds merged model
	@rm -rf build/trim
	$(TRIM_RUN) --out build/trim > build/trim.log 2>&1; status=$$?; \
	  $(PYTHON) benches/trim.py report build/trim "$(TRIM_RUN)" "extracted core" > build/trim.md; \
	  report=$$?; cp build/trim.md doc/trim.md; tail -3 build/trim.log; \
	  [ $$report -eq 0 ] || exit $$report; exit $$status

# The datasheet runs outside CI, one bench at one corner at a time, then its plots in doc/.
# doc/plots.py names the runs and needs matplotlib. A row missed at a corner that its
# specification does not name (supply_current at ff_hot) is a datasheet figure, not a failure.
datasheet: netlist gds merged model
	@$(PYTHON) -c 'import matplotlib' || { echo "make datasheet needs matplotlib for $(PYTHON)"; exit 1; }
	@rm -rf build/datasheet
	@mkdir -p build/datasheet
	@runs="$$($(PYTHON) doc/plots.py --runs)" || exit 1; \
	echo "$$runs" | while read bench corner; do \
	  echo "$$bench at $$corner"; \
	  log=build/datasheet/$$bench.$$corner.log; \
	  signoff sim benches/datasheet.toml $$bench --corner $$corner -j 2 \
	    --out build/datasheet/$$bench.$$corner > $$log 2>&1; rc=$$?; \
	  if grep '^row ' $$log | grep -v -q -E ', (met|missed) on '; then \
	    echo "$$bench at $$corner: a row was not judged, see $$log" >> build/datasheet/errors.txt; \
	  elif [ $$rc -ne 0 ] && ! grep -q -E '^row [a-z_]+, missed on ' $$log; then \
	    echo "$$bench at $$corner failed (exit $$rc), see $$log" >> build/datasheet/errors.txt; \
	  fi; \
	done
	@if [ -s build/datasheet/errors.txt ]; then cat build/datasheet/errors.txt; exit 1; fi
	$(PYTHON) doc/plots.py build/datasheet doc > build/datasheet/summary.txt
	@cat build/datasheet/summary.txt

# every configuration in signoff/ that is not a limits file
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The configurations run side by side, each into its own log, which is printed whole once
# all have ended. The buffer's takes most of the cores; each drawn block's runs its five
# loop runs one at a time, which ends well before the buffer's. A configuration that
# leaves no exit code has failed.
SIGNOFF_JOBS_TOP ?= 6
SIGNOFF_JOBS_BLOCK ?= 1

signoff: netlist gds merged model
	@mkdir -p build/logs
	@rm -f build/logs/signoff.*
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  if [ $$name = clutchbuffer ]; then jobs=$(SIGNOFF_JOBS_TOP); else jobs=$(SIGNOFF_JOBS_BLOCK); fi; \
	  echo "signoff run $$config -j $$jobs" > build/logs/signoff.$$name.cmd; \
	  { signoff run $$config -j $$jobs > build/logs/signoff.$$name.log 2>&1; \
	    echo $$? > build/logs/signoff.$$name.rc; } & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== $$(cat build/logs/signoff.$$name.cmd)"; \
	  cat build/logs/signoff.$$name.log; \
	  rc=$$(cat build/logs/signoff.$$name.rc 2>/dev/null); \
	  if [ "$$rc" != 0 ]; then echo "== $$config ended with exit code '$$rc'"; status=1; fi; \
	done; exit $$status

# the CI job: tests, every sign-off, and the open items
check: test
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
