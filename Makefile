SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/sikspreadclock.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
XSCHEM_HOME := $(abspath build/xschem_home)
RTL := $(wildcard rtl/*.sv)
DRAWN := $(filter-out extract,$(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl)))
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
EXTRACTED := $(DRAWN:%=build/layout/%.spice)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists rtl layout deps test lock beh-loop model flow signoff crossings ci clean

all: netlists rtl layout

netlists: $(NETLISTS)

# xschem needs a writable ~/.xschem, and runs started in the same second can collide
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*/*.sch) xschem/xschemrc
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	cd xschem && HOME=$(XSCHEM_HOME) xschem --rcfile xschemrc -n -s -q -x \
	  --tcl 'set undo_type memory' -o ../build/xschem -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "netlist $@ has no subcircuit $*"; rm -f $@; exit 1; }

# drawn blocks: each script places the kit's devices and writes build/layout/NAME.gds
layout: $(LAYOUTS) $(EXTRACTED)

build/layout/%.gds: layout/%.tcl
	@test -f "$(MAGICRC)" || { echo "no Magic set-up for the kit at $(MAGICRC) (is PDK_ROOT set?)"; exit 1; }
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1
	@test -s $@ || { echo "layout/$*.tcl wrote no $@ (see build/layout/$*.log)"; exit 1; }

# the simulated netlist: Magic's flat extraction with the parallel fingers merged
build/layout/%.spice: build/layout/%.gds build/xschem/%.spice layout/extract.tcl tools/merge_extracted.py
	rm -f $@ build/layout/$*.magic.spice
	cd build/layout && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl < /dev/null > $*.extract.log 2>&1
	@test -s build/layout/$*.magic.spice || { echo "no extraction of $* (see build/layout/$*.extract.log)"; exit 1; }
	$(PYTHON) tools/merge_extracted.py build/layout/$*.magic.spice build/xschem/$*.spice $@

rtl: build/rtl/loop_logic.vvp

# the loop benches' wrapper is bench code, compiled with the product's own module files
build/rtl/loop_logic.vvp: $(RTL) rtl/trim_default.svh benches/rtl/loop_logic.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -I rtl -s loop_logic -o $@ $(RTL) benches/rtl/loop_logic.sv

# Python packages the benches and tests import
deps: build/.deps

build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

test: all deps
	$(PYTHON) -m pytest -q tests

# typical-corner transistor loop, and its lock transient plot
lock: all deps
	$(SIGNOFF) sim $(CONFIG) lock --corner tt
	$(PYTHON) tools/plot_lock.py build/signoff/sikspreadclock.sim.lock/spec/lock/tt/loop.txt \
	  --run "make lock: signoff sim, lock bench, tt"

beh-loop: all deps
	$(PYTHON) benches/beh_loop.py
	$(PYTHON) benches/beh_loop.py --divider

# the model testbench with the control logic, compiled at the typical corner's parameters
MODEL_PARAMS ?= tests/cases/model_tt.params
model: deps
	$(PYTHON) benches/modelrun.py compile --params $(MODEL_PARAMS) --folder build/model

# the control logic through the stock OpenROAD flow, with its routed timing reports in build/flow
flow:
	flow/run.sh build/flow

signoff: all deps
	$(SIGNOFF) run $(CONFIG)

# one bench at the corner crossings, outside CI (make crossings BENCH=vco)
CROSSINGS ?= slow_cold,fast_hot_low,slow_passives_low,fast_passives_high
JOBS ?= 1
crossings: all deps
	@test -n "$(BENCH)" || { echo "give the bench: make crossings BENCH=name"; exit 1; }
	$(SIGNOFF) sim benches/crossings.toml $(BENCH) --corner $(CROSSINGS) --samples 0 -j $(JOBS)

# every configuration whole, with the CPU time of each run (user and system time of signoff and
# the simulators it waits for), then the open items
ci: all deps
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/cpu
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  /usr/bin/time -f "%U %S %e" -o build/cpu/$$name.txt $(SIGNOFF) run $$config || status=1; \
	  $(PYTHON) tools/cputime.py build/cpu/$$name.txt --name "signoff run $$config" || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# the datasheet's tables from the reports of the last make ci (make datasheet DATASHEET_RUN="...")
.PHONY: datasheet
datasheet:
	@test -n "$(DATASHEET_RUN)" || { echo 'name the run that made the reports: make datasheet DATASHEET_RUN="..."'; exit 1; }
	$(PYTHON) tools/datasheet.py build/signoff/sikspreadclock/report.json build/signoff/pfdcp/report.json \
	  --run "$(DATASHEET_RUN)"

clean:
	rm -rf build
