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

CONFIGS = $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv netlists layout cosim tune test unit signoff crossings curve pd-entry seeds record plots clean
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
.PHONY: model model-sweep
model: build/model/chevco.osdi

build/model/chevco.osdi: model/chevco.va
	@mkdir -p build/model
	openvaf $< -o $@

# Outside CI: the model bench at each corner and supply end for its fitted parameters, then
# the model alone from 1.2 to 2.4 V in 10 mV steps, recorded in runs/model-sweep. The bench's
# --at lists MODEL_SUPPLIES.
MODEL_CORNERS = tt slow fast
MODEL_SUPPLIES = 3.0 3.6
MODEL_RECORDS = $(foreach corner,$(MODEL_CORNERS),$(MODEL_SUPPLIES:%=build/model-sweep/$(corner)_%.json))
model-sweep: netlists layout model venv
	rm -rf build/model-sweep
	mkdir -p build/model-sweep
	@for corner in $(MODEL_CORNERS); do \
	  echo "== signoff sim model --corner $$corner"; \
	  signoff sim signoff/chevco.toml model --corner $$corner --at vdd=3.0,3.6 || exit 1; \
	  for vdd in $(MODEL_SUPPLIES); do \
	    cp build/signoff/chevco.sim.model/spec/model/$${corner}_vdd_$$vdd/fit.json build/model-sweep/$${corner}_$$vdd.json || exit 1; \
	  done; \
	done
	rm -rf runs/model-sweep
	python3 -m measure.model sweep build/model-sweep runs/model-sweep $(MODEL_RECORDS)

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

# TUNING LINE at the typical corner
tune: netlists layout model venv
	signoff sim signoff/chevco.toml tune --corner tt
	@grep '^#' build/signoff/chevco.sim.tune/spec/tune/tt_vdd_*/post.log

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
	for bench in model cosim logic reset flow; do \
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
