PDK_ROOT ?= /opt/pdk
export PDK_ROOT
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

.PHONY: all venv netlists layout tune test unit signoff crossings clean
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

# KIT RULES (LU.b and wide-line spacing) on every drawn GDS, by KLayout's own Python
PYTHON_EXE ?= /opt/eda/bin/python3
.PHONY: kitrules
kitrules: layout
	@set -- build/layout/*/*.gds; test -e "$$1" || { echo "kitrules: no drawn GDS in build/layout/*/"; exit 1; }; \
	  $(PYTHON_EXE) layout/kit_rules.py "$$@"

# TUNING LINE at the typical corner
tune: netlists layout venv
	signoff sim signoff/chevco.toml tune --corner tt
	@grep '^#' build/signoff/chevco.sim.tune/spec/tune/tt_vdd_*/post.log

unit: venv
	python3 -m pytest -q tests

signoff: netlists layout venv
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: netlists layout kitrules unit signoff

# CROSSINGS
# Once outside CI: each block's shortest bench at the crossings of process, supply, temperature
# and passives. Misses are recorded too, so the verdict does not stop the copy.
crossings: netlists layout venv
	-signoff run crossings/crossings.toml --only spec | tee build/crossings.log
	mkdir -p runs/crossings
	cp build/signoff/crossings/spec/table.md build/signoff/crossings/spec/values.csv runs/crossings/

clean:
	rm -rf build
