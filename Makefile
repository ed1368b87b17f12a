# ==============================================================================
#  Makefile  --  wurquadmix netlists, main run and sign-off
# ==============================================================================

PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM     := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON     ?= python3
CONFIGS    := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))
LEAVES     := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(LEAVES:%=build/xschem/%.spice)
CORNER     ?= tt

.PHONY: all setup netlists layout picture main test pytest signoff review clean

all: main

# ---- set-up --------------------------------------------------------------------

setup: build/.setup

build/.setup:
	@mkdir -p build
	@for tool in ngspice xschem magic signoff; do \
	  command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; done
	$(PYTHON) -c 'import pytest, numpy' 2>/dev/null || $(PYTHON) -m pip install -q pytest numpy
	touch $@

# ---- netlists from xschem ------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 0 even when a symbol is missing, so the netlist is checked too
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	rm -f $@
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* to $@"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$@: a symbol is missing"; exit 1; }

# ---- layout of mixer_core from its Magic script ---------------------------------

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/mixer_core.gds

build/layout/mixer_core.gds: layout/mixer_core.tcl
	rm -rf $(@D)
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/mixer_core_layout.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no $@ (see build/mixer_core_layout.log)"; exit 1; }

# The PNG in doc/ is generated from the GDS and committed with this rule.
picture: layout
	klayout -zz -rd gds=build/layout/mixer_core.gds -rd png=doc/mixer_core_layout.png -r layout/picture.py

# ---- main job: the chain at one corner -----------------------------------------

main: setup netlists layout
	signoff sim signoff/wurquadmix.toml chain_tone --corner $(CORNER)

# ---- tests and sign-off --------------------------------------------------------

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup netlists layout
	@status=0; for config in $(CONFIGS); do \
	  echo "==== signoff run $$config"; \
	  signoff run $$config || status=1; done; \
	echo "==== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec

# ---- review runs: LO start state and swapped LO_Q at tt ------------------------

review: setup netlists layout
	signoff sim signoff/wurquadmix.toml chain_tone --corner tt --samples 0 --at start=1
	signoff sim signoff/wurquadmix.toml chain_tone --corner tt --samples 0 --at qdeg=271
