PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

CELLS = bias vtoi mirror delay tcap schmitt chain lshift
NETLISTS = $(CELLS:%=build/xschem/%.spice)
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# xschem needs a .xschem folder in HOME, and HOME may be empty in CI
XSCHEM_HOME = $(CURDIR)/build/xschem_home

CONFIGS = $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists tune test unit signoff clean
.NOTPARALLEL:

all: netlists tune

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# TUNING LINE at the typical corner
tune: netlists
	signoff sim signoff/chevco.toml tune --corner tt
	@grep '^#' build/signoff/chevco.sim.tune/spec/tune/tt_vdd_*/post.log

unit:
	python3 -m pytest -q tests

signoff: netlists
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: netlists unit signoff

clean:
	rm -rf build
