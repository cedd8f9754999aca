PDK_ROOT ?= /opt/pdk
export PDK_ROOT
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
export PDK = ihp-sg13g2

CELLS = bias vtoi mirror delay tcap schmitt chain lshift
NETLISTS = $(CELLS:%=build/xschem/%.spice)
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# xschem needs a .xschem folder in HOME, and HOME may be empty in CI
XSCHEM_HOME = $(CURDIR)/build/xschem_home

# Every python3 below, the benches' post scripts too, is the one of this environment, because
# Debian's own python3 refuses pip installs as externally managed.
VENV = build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# Each drawn cell is one Magic script, layout/CELL.tcl, run in its own folder under build/layout.
LAYOUTS = $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

comma = ,
space = $(empty) $(empty)

CONFIGS = $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv netlists layout cosim tune test unit signoff crossings curve pd-entry gain-mismatch first-edge seeds record plots clean
.NOTPARALLEL:

all: netlists tune

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	/usr/bin/env -u PYTHONHOME python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

layout: $(LAYOUTS:%=build/layout/%/done)

build/layout/%/done: layout/%.tcl
	rm -rf build/layout/$*
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl </dev/null > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s build/layout/$*/$*.mag || { echo "magic wrote no $*.mag"; tail -20 build/layout/$*/magic.log; exit 1; }
	touch $@

# COUNTER FOR D_COSIM
# vlnggen builds in the current folder and names the library after the first .v file.
COSIM = build/cosim/counter_cosim.so
cosim: $(COSIM)

$(COSIM): benches/counter_cosim.v rtl/counter.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(CURDIR)/benches/counter_cosim.v $(CURDIR)/rtl/counter.sv > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	@printf '%s\n' in_ctl in_lo in_hi > build/cosim/order.expected
	@sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),.*/\1/p' build/cosim/counter_cosim_obj_dir/inputs.h > build/cosim/order.built
	@cmp -s build/cosim/order.expected build/cosim/order.built \
	  || { echo "d_cosim input order differs from benches/counter_cosim.v:"; cat build/cosim/order.built; exit 1; }
	@test -s $@ || { echo "vlnggen wrote no $@"; exit 1; }

# VERILOG-A MODEL
.PHONY: model model-corners model-sweep
model: build/model/chevco.osdi

build/model/chevco.osdi: model/chevco.va
	@mkdir -p build/model
	openvaf $< -o $@

# CORNER FILES
# model/corners/CORNER.spice, one committed parameter set a corner, from a fresh run of the fit
# bench at each corner. A corner file that is missing or stale fails that bench's comparison,
# so its status is not read here: the generator refuses a corner whose fit wrote no record.
MODEL_CORNERS = tt slow fast
MODEL_JOBS ?= 2
FIT_RUNS = build/signoff/chevco.sim.fit/spec/fit
model-corners: netlists layout model venv
	-signoff sim signoff/chevco.toml fit --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) -j $(MODEL_JOBS)
	python3 -m measure.model corners model/corners $(MODEL_CORNERS:%=$(FIT_RUNS)/%/fit.json)

# Outside CI: the committed sets against the whole VCO below Vref at each corner and supply end,
# then the model alone from 0 to 2.4 V, recorded in runs/model-sweep.
MODEL_SUPPLIES = 3.0 3.6
BELOW_RUNS = build/signoff/model_below/spec/model_below
model-sweep: netlists layout model venv
	-signoff run records/model_below.toml --only spec -j $(MODEL_JOBS) | tee build/model_below.log
	rm -rf build/model-sweep runs/model-sweep
	python3 -m measure.model sweep build/model-sweep runs/model-sweep \
	  $(foreach corner,$(MODEL_CORNERS),$(MODEL_SUPPLIES:%=$(BELOW_RUNS)/$(corner)_vdd_%/agree.json))
	cp build/signoff/model_below/spec/table.md runs/model-sweep/below.table.md

# KIT RULES (LU.b and wide-line spacing) on every drawn GDS, by KLayout's own Python
PYTHON_EXE ?= /opt/eda/bin/python3
.PHONY: kitrules
kitrules: layout
	@set -- build/layout/*/*.gds; test -e "$$1" || { echo "kitrules: no drawn GDS in build/layout/*/"; exit 1; }; \
	  $(PYTHON_EXE) layout/kit_rules.py "$$@"

# COUNTER FLOW from RTL to routed layout, timed at the slow and fast corners
.PHONY: flow
flow:
	python3 flow/run.py

# TUNING LINE at the typical corner, at its own supply and temperature
tune: netlists layout model venv
	signoff sim signoff/chevco.toml tune --corner tt --at vdd=3.3 --at temp=27
	@grep '^#' build/signoff/chevco.sim.tune/spec/tune/tt_*/post.log

unit: venv
	python3 -m pytest -q tests

signoff: netlists layout cosim model venv
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: netlists layout model kitrules unit signoff

# CROSSINGS
# Once outside CI: each block's shortest bench at the crossings of process, supply, temperature
# and passives. Misses are recorded too, so the verdict does not stop the copy.
crossings: netlists layout venv
	-signoff run crossings/crossings.toml --only spec | tee build/crossings.log
	mkdir -p runs/crossings
	cp build/signoff/crossings/spec/table.md build/signoff/crossings/spec/values.csv runs/crossings/

# TUNING CURVE
# Once outside CI: the whole VCO from Vctl = 0 V to VDD at each corner's own supply, with the
# supply current and the current into VREF at every point.
curve: netlists layout venv
	-signoff run records/curve.toml --only spec | tee build/curve.log
	mkdir -p runs/curve
	cp build/signoff/curve/spec/table.md build/signoff/curve/spec/values.csv runs/curve/
	python3 -m measure.points build/signoff/curve/spec/curve > runs/curve/points.csv

# POWER-DOWN ENTRY
# Once outside CI: OUT when PD rises inside a high pulse, at every corner.
pd-entry: netlists layout venv
	-signoff run records/pd_entry.toml --only spec | tee build/pd_entry.log
	mkdir -p runs/pd-entry
	cp build/signoff/pd_entry/spec/table.md build/signoff/pd_entry/spec/values.csv runs/pd-entry/

# GAIN UNDER MISMATCH
# Once outside CI: the two-point slope over 30 fixed seeds at the two crossings where the gain
# is highest and lowest.
gain-mismatch: netlists layout model venv
	-signoff run records/gain_mismatch.toml --only spec | tee build/gain_mismatch.log
	mkdir -p runs/gain-mismatch
	cp build/signoff/gain_mismatch/spec/table.md build/signoff/gain_mismatch/spec/values.csv runs/gain-mismatch/
	python3 -m measure.points --figures build/signoff/gain_mismatch/spec/slope > runs/gain-mismatch/samples.csv
	python3 -m measure.spread runs/gain-mismatch/samples.csv --figure gain_mhz_per_v > runs/gain-mismatch/spread.csv

# FIRST EDGE AGAINST VCTL
# Once outside CI: the first OUT edge after power-down release at 1.2, 1.35, 1.8 and 2.4 V.
first-edge: netlists layout model venv
	-signoff run records/first_edge.toml --only spec | tee build/first_edge.log
	mkdir -p runs/first-edge
	cp build/signoff/first_edge/spec/table.md build/signoff/first_edge/spec/values.csv runs/first-edge/
	python3 -m measure.points --key vctl build/signoff/first_edge/spec/first_edge > runs/first-edge/points.csv

# MISMATCH SEEDS
# Once outside CI: the 1.2 V mismatch bench at the typical corner in 100 samples drawn apart from
# the specification's own (draw 7 holds samples 70001 to 70100). A sample that fails is
# recorded too, so the verdict does not stop the copy. stops.txt lists every sample whose
# simulation stopped with "timestep too small".
SEEDS_DRAW = 7
SEEDS = build/signoff/seeds.sim.mismatch_low/spec
seeds: netlists layout model venv
	-signoff sim -j 2 records/seeds.toml mismatch_low --samples 100 --seed $(SEEDS_DRAW) | tee build/seeds.log
	@test -s $(SEEDS)/values.csv || { echo "no values.csv under $(SEEDS)"; exit 1; }
	mkdir -p runs/seeds
	cp $(SEEDS)/table.md $(SEEDS)/values.csv runs/seeds/
	grep -il "timestep too small" $(SEEDS)/mismatch_low/*/run.log | xargs -r -n 1 dirname | xargs -r -n 1 basename > runs/seeds/stops.txt || true
	@echo "seeds: $$(wc -l < runs/seeds/stops.txt) simulator stops in $$(ls -d $(SEEDS)/mismatch_low/*/ | wc -l) runs"

# RECORD of the last whole sign-off run, under runs/$(RUN)
SPEC = build/signoff/chevco/spec
record: venv
	@test -n "$(RUN)" || { echo "usage: make record RUN=NAME"; exit 1; }
	@test -s $(SPEC)/values.csv || { echo "no whole sign-off run of chevco under build/signoff"; exit 1; }
	mkdir -p runs/$(RUN)
	cp $(SPEC)/table.md $(SPEC)/values.csv runs/$(RUN)/
	python3 -m measure.points $(SPEC)/tune > runs/$(RUN)/tune_points.csv
	python3 -m measure.points --key t $(SPEC)/wake > runs/$(RUN)/wake_points.csv
	for bench in fit model vref cosim logic reset flow; do \
	  python3 -m measure.points --figures $(SPEC)/$$bench > runs/$(RUN)/$$bench.csv || exit 1; done
	cp $(SPEC)/logic/tt/command.log runs/$(RUN)/logic_cases.txt
	for cell in mirror delay tcap schmitt; do \
	  cp build/signoff/$$cell/spec/table.md runs/$(RUN)/$$cell.table.md && \
	  cp build/signoff/$$cell/spec/values.csv runs/$(RUN)/$$cell.values.csv || exit 1; done

# DATASHEET PLOTS from the recorded runs
plots: venv
	python3 doc/plot_datasheet.py

clean:
	rm -rf build
