# weirboost

SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlist check test sim record crossings records clean layout layout-plot flow noise offset-plot burst-plot
.DEFAULT_GOAL := all
JOBS ?= 1

include rtl/rtl.mk

all: netlist rtl build/save/weirboost.spice build/layout/cmp.mag

# netlist the leaf schematics
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -qi '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# list the nets that the stress measurement reads
build/save/weirboost.spice: $(NETLISTS) $(wildcard spice/*.spice) measure/spicenet.py measure/savelist.py
	@mkdir -p build/save
	$(PYTHON) -m measure.savelist $@ $(NETLISTS) $(wildcard spice/*.spice)

# run the unit tests and sign off every configuration
test:
	$(PYTHON) -m pytest -q measure/tests

check: all test
	@mkdir -p build/signoff; status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "check: signoff run $$config"; \
	  signoff run $$config 2>&1 | tee build/signoff/$$(basename $$config .toml).log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	done; \
	echo "check: signoff/pending"; cat signoff/pending; \
	exit $$status

# run each block's shortest bench at the crossings of the ranges
crossings: all
	JOBS=$(JOBS) runs/crossings/run.sh

# run the real-number model's long records at every corner
records: all
	runs/model/run.sh

# keep the figures of the last whole signoff run
record:
	@test -f build/signoff/weirboost/spec/table.md || { echo "record: no signoff run in build/signoff/weirboost"; exit 1; }
	@test -f build/signoff/cmp/spec/values.csv || { echo "record: no signoff run in build/signoff/cmp"; exit 1; }
	@mkdir -p runs/signoff
	{ echo "<!-- copied by make record from build/signoff/weirboost/spec/table.md, written by signoff run -->"; \
	  cat build/signoff/weirboost/spec/table.md; } > runs/signoff/table.md
	cp build/signoff/weirboost/spec/values.csv runs/signoff/values.csv
	tail -n 1 build/signoff/weirboost.log > runs/signoff/verdict.txt
	cp build/signoff/cmp/spec/values.csv runs/signoff/cmp_values.csv
	{ echo "<!-- copied by make record from build/signoff/cmp/spec/table.md, written by signoff run -->"; \
	  cat build/signoff/cmp/spec/table.md; } > runs/signoff/cmp_table.md
	tail -n 1 build/signoff/cmp.log > runs/signoff/cmp_verdict.txt

# cold start at tt and its plot
sim: all
	signoff sim signoff/weirboost.toml top --corner tt --at iload=5u
	$(PYTHON) -m measure.plot_top build/signoff/weirboost.sim.top/spec/top/tt_iload_5u doc/cold_start_tt.png

# noise of the comparator core and the divider, kept in runs/noise
noise: all
	signoff extract signoff/cmp.toml cmp
	@mkdir -p runs/noise
	set -o pipefail; { echo "# written by make noise (measure/noise.py) at commit $$(git rev-parse --short HEAD)"; \
	  $(PYTHON) -m measure.noise --cmp build/extracted/cmp.spice --kind extracted --table runs/noise/results.md; } \
	  | tee runs/noise/figures.txt

# commit of the whole signoff run kept in runs/signoff
RECORD_COMMIT := 94df421

# offset before and after trim from the kept signoff run
offset-plot:
	$(PYTHON) -m measure.plot_offset runs/signoff/values.csv doc/offset_trim.png \
	  --title "offset over 30 mismatch samples, extracted comparator core, signoff run at $(RECORD_COMMIT)"

# bursts in regulation from the top run at tt that make sim also makes
# The call runs every at combination of the top rows, about 10 minutes each on one core.
BURST_RUN := build/signoff/weirboost.sim.top/spec/top/tt_iload_5u_vdd_0.3
burst-plot:
	@test -f $(BURST_RUN)/top.raw || signoff sim signoff/weirboost.toml top --corner tt --at iload=5u -j 1
	$(PYTHON) -m measure.plot_burst $(BURST_RUN)/top.raw doc/burst_tt.png \
	  --title "bursts in regulation, top run at tt, 0.3 V, 5 uA, extracted comparator core, other blocks schematic"

clean:
	rm -rf build

# draw the comparator core
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout: build/layout/cmp.mag

build/layout/cmp.mag: layout/cmp.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cmp.tcl </dev/null
	@test -f $@ || { echo "layout: no $@ written"; exit 1; }

# place and route the calibration logic into build/flow
flow:
	$(PYTHON) flow/run.py

# plot the drawn core for the documentation
layout-plot: build/layout/cmp.mag layout/plot.py
	$(PYTHON_EXE) layout/plot.py build/layout/cmp.gds doc/cmp_layout.png 800
