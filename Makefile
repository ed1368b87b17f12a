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

.PHONY: all setup netlists main test pytest signoff review clean

all: main

# ---- set-up --------------------------------------------------------------------

setup: build/.setup

build/.setup:
	@mkdir -p build
	@for tool in ngspice xschem signoff; do \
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

# ---- main job: the chain at one corner -----------------------------------------

main: setup netlists
	signoff sim signoff/wurquadmix.toml chain_tone --corner $(CORNER)

# ---- tests and sign-off --------------------------------------------------------

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup netlists
	@status=0; for config in $(CONFIGS); do \
	  echo "==== signoff run $$config"; \
	  signoff run $$config || status=1; done; \
	echo "==== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec

# ---- review runs: LO start state and swapped LO_Q at tt ------------------------

review: setup netlists
	signoff sim signoff/wurquadmix.toml chain_tone --corner tt --samples 0 --at start=1
	signoff sim signoff/wurquadmix.toml chain_tone --corner tt --samples 0 --at qdeg=271

# ---- headroom records: IF1 input devices and IF2 follower sinks ----------------

# The headroom benches feed no locked row, so they run from a configuration
# written into build/, which also holds the two hot 1.62 V crossings.
HEADROOM_CONFIG := build/headroom.toml
HEADROOM_OUT    ?= build/headroom

.PHONY: headroom

$(HEADROOM_CONFIG): signoff/wurquadmix.toml Makefile
	@mkdir -p $(@D)
	@{ echo 'include = "signoff/wurquadmix.limits.toml"'; \
	  sed -n '/^\[library\]/,$$p' signoff/wurquadmix.toml; \
	  printf '\n[[bench]]\nname = "headroom_if1"\ndeck = "benches/headroom_if1.sp"\n'; \
	  printf '\n[[bench]]\nname = "headroom_if2"\ndeck = "benches/headroom_if2.sp"\n'; \
	  printf '\n[[corner]]\nname = "ss_hot_low"\nprocess = "ss"\nvdd = 1.62\ntemp = 105\nres = "high"\ncap = "high"\n'; \
	  printf '\n[[corner]]\nname = "ff_hot_low"\nprocess = "ff"\nvdd = 1.62\ntemp = 105\nres = "low"\ncap = "low"\n'; \
	} > $@
	signoff validate $@

headroom: setup netlists $(HEADROOM_CONFIG)
	signoff sim $(HEADROOM_CONFIG) headroom_if1 --schematic --corner ss_cold --out $(HEADROOM_OUT)/if1
	signoff sim $(HEADROOM_CONFIG) headroom_if2 --schematic --corner ss_hot_low,ff_hot_low -j 1 --out $(HEADROOM_OUT)/if2
