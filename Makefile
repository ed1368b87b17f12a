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

.PHONY: all setup netlists layout extract picture main test pytest signoff review clean

all: main

# ---- set-up --------------------------------------------------------------------

setup: build/.setup

build/.setup:
	@mkdir -p build
	@for tool in ngspice xschem magic signoff; do \
	  command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; done
	$(PYTHON) -c 'import pytest, numpy, matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q pytest numpy matplotlib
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

# ---- drawn blocks from their Magic scripts --------------------------------------
# Each script works in its own folder under build/layout, because the kit's
# generators write their cells beside it, and writes build/layout/CELL.gds.

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN      := $(basename $(notdir $(filter-out layout/place.tcl,$(wildcard layout/*.tcl))))
LAYOUTS    := $(DRAWN:%=build/layout/%.gds)

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/place.tcl
	rm -rf build/layout/$* $@
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no $@ (see build/layout/$*.log)"; exit 1; }

# ---- extracted blocks, parallel fingers merged ---------------------------------
# Magic runs through signoff extract, which gives the internal nets their schematic
# names (lo_restart sets xdut.xmix.mixer_ip). The scratch configuration leaves out
# the extracted key, because signoff extract would otherwise hand back this netlist.

EXTRACT_DIR := build/extracted_own
EXTRACTED   := $(DRAWN:%=$(EXTRACT_DIR)/%.spice)

extract: $(EXTRACTED)

$(EXTRACT_DIR)/%.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml model/fingers.py
	rm -rf $(EXTRACT_DIR)/$* $@
	@mkdir -p $(EXTRACT_DIR)/$*
	grep -v '^extracted[ \t]*=' signoff/$*.toml > $(EXTRACT_DIR)/$*/magic.toml
	signoff extract $(EXTRACT_DIR)/$*/magic.toml $* -j 1 --out $(EXTRACT_DIR)/$*/signoff --to $(EXTRACT_DIR)/$*/magic
	$(PYTHON) -m model.fingers $(EXTRACT_DIR)/$*/magic/$*.spice --out $@

# The PNGs in doc/ are generated from the GDS and committed with this rule.
picture: layout
	for cell in $(DRAWN); do \
	  klayout -zz -rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png -r layout/picture.py || exit 1; \
	done

# ---- main job: the chain at one corner -----------------------------------------
# One nominal chain_tone run, no mismatch seeds, one ngspice thread. The blocks
# with a layout key in the configuration are simulated extracted, the rest as
# schematics, and the last line says which.

EXTRACTED_CELLS := $(shell awk '/^\[/ { cell = ($$0 == "[[cell]]") } cell && $$1 == "name" { gsub(/"/, "", $$3); print $$3 }' signoff/wurquadmix.toml)

main: setup netlists layout extract
	@rm -rf build/main
	signoff sim signoff/wurquadmix.toml chain_tone --corner $(CORNER) --samples 0 -j 1 --out build/main \
	  > build/main.log 2>&1 || { cat build/main.log; exit 1; }
	@figures=$$(sed -n 's/^chain_tone $(CORNER): //p' build/main.log); \
	  test -n "$$figures" || { cat build/main.log; echo "chain_tone printed no figures"; exit 1; }; \
	  echo "chain_tone at $(CORNER), nominal, extracted $(EXTRACTED_CELLS) (capacitance only), other blocks as schematics: $$figures"

# ---- tests and sign-off --------------------------------------------------------

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup netlists layout extract
	@status=0; for config in $(CONFIGS); do \
	  echo "==== signoff run $$config"; \
	  signoff run $$config || status=1; done; \
	echo "==== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec

# ---- review runs: LO start state and swapped LO_Q at tt ------------------------

review: setup netlists layout extract
	signoff sim signoff/wurquadmix.toml chain_tone --corner tt --samples 0 --at start=1
	signoff sim signoff/wurquadmix.toml chain_tone --corner tt --samples 0 --at qdeg=271

# ---- records outside CI: LO restart, crossed corners, 100 seeds, folded noise -
# CI runs every signoff/*.toml, so the extra corners and the restart bench live in
# a scratch configuration under build/. signoff sim exits 1 when a row is missed,
# which is a result here, so each record checks its runs through its table reader.
# SIM_FLAGS=--schematic runs a record on the schematic mixer core.

RECORDS_CONFIG  := build/crossings.toml
RECORD_JOBS     ?= 6
RESTART_CORNERS ?= tt,ss_1v62_105c_high
CROSS_CORNERS   ?= $(shell awk '/^\[/ { corner = ($$0 == "[[corner]]") } corner && $$1 == "name" { gsub(/"/, "", $$3); print $$3 }' benches/records.toml)
CROSS_BENCHES   ?= if1_gain bias_startup chain_tone chain_noise
MC_CORNERS      ?= tt ff_hot
BAND_CORNERS    ?= tt ss_cold ff_hot
BAND_PAIRS      ?= 5:6 6:7 7:8 8:9 9:10 10:11 11:12 12:13 13:14 14:15 15:5
SAMPLES         ?= 100
NOISE_CORNERS   ?= tt ss_cold ff_hot
NOISE_JOBS      ?= 2
SIM_FLAGS       ?=

comma := ,
space := $(subst ,, )

.PHONY: restart crossings mc100 headroom edges edges_mismatch voltages lo_quadrature spurs model_noise
.PHONY: band noise_blocks plots plot_setup plot_band plot_mc100 plot_noise

$(RECORDS_CONFIG): signoff/wurquadmix.toml benches/records.toml
	@mkdir -p $(@D)
	{ echo 'include = "signoff/wurquadmix.limits.toml"'; \
	  awk '/^\[/ { fault = ($$0 == "[[fault]]") } /^include[ \t]*=/ { next } !fault' signoff/wurquadmix.toml; \
	  cat benches/records.toml; } > $@
	signoff validate $@ || { rm -f $@; exit 1; }

restart: setup netlists layout extract $(RECORDS_CONFIG)
	signoff sim $(RECORDS_CONFIG) lo_restart --corner $(RESTART_CORNERS) -j 2 $(SIM_FLAGS) --out build/restart

crossings: setup netlists layout extract $(RECORDS_CONFIG)
	rm -rf build/crossings build/crossings.md
	@mkdir -p build/crossings
	for corner in $(CROSS_CORNERS); do for bench in $(CROSS_BENCHES); do echo $$corner $$bench; done; done | \
	  xargs -P $(RECORD_JOBS) -L 1 sh -c 'mkdir -p build/crossings/$$0 && \
	    signoff sim $(RECORDS_CONFIG) $$1 --corner $$0 --samples 0 -j 1 $(SIM_FLAGS) \
	    --out build/crossings/$$0/$$1 > build/crossings/$$0/$$1.log 2>&1 || true'
	@cat build/crossings/*/*.log | grep '^row ' || true
	$(PYTHON) -m model.records crossings build/crossings --definitions benches/records.toml \
	  --corners $(subst $(space),$(comma),$(strip $(CROSS_CORNERS))) \
	  --benches $(subst $(space),$(comma),$(strip $(CROSS_BENCHES))) --out build/crossings.md

mc100: setup netlists layout extract
	rm -rf build/mc100
	@mkdir -p build/mc100
	for corner in $(MC_CORNERS); do \
	  signoff sim signoff/wurquadmix.toml chain_tone --corner $$corner --samples $(SAMPLES) $(SIM_FLAGS) \
	    -j $(RECORD_JOBS) --out build/mc100/$$corner > build/mc100/$$corner.log 2>&1 & \
	done; wait; grep -h '^row ' build/mc100/*.log; true
	$(PYTHON) -m model.records mismatch --samples $(SAMPLES) $(addprefix build/mc100/,$(MC_CORNERS)) \
	  --out build/mc100.md

# Vds - Vdsat needs the schematic's device names, hence --schematic.
headroom: setup netlists layout extract $(RECORDS_CONFIG)
	signoff sim $(RECORDS_CONFIG) headroom_if1 --schematic --corner ss_cold --out build/headroom/if1
	signoff sim $(RECORDS_CONFIG) headroom_if2 --schematic --corner ss_1v62_105c_high,ff_1v62_105c_low \
	  -j 1 --out build/headroom/if2

# The model bench at each corner: its block runs, its band curve (model_band.csv
# in each run folder) and its own chain runs at the bench pair and the band edge.
MODEL_CORNERS ?= tt ss_cold ff_hot

.PHONY: model_band

model_band: setup netlists layout extract
	rm -rf build/model
	@mkdir -p build/model
	for corner in $(MODEL_CORNERS); do echo $$corner; done | \
	  xargs -P $(RECORD_JOBS) -I CORNER sh -c 'signoff sim signoff/wurquadmix.toml model --corner CORNER \
	    --samples 0 $(SIM_FLAGS) --out build/model/CORNER > build/model/CORNER.log 2>&1 || true'
	@cat build/model/*.log
	@for corner in $(MODEL_CORNERS); do test -s build/model/$$corner/spec/model/$$corner/model_band.csv || \
	  { echo "no model_band.csv at $$corner"; exit 1; }; done

# The model bench with signoff's fixed mismatch seeds at tt. Each sample's block
# runs and its own chain runs share that sample's mismatch.
MODEL_SAMPLES ?= 8
MODEL_MC_FIGURES := bench_ir_db,chain_ir_db,ir_delta_db,edge_ir_db,edge_chain_ir_db,edge_ir_delta_db,pre_iq_gain_pct,mix_image_dbc,filter_image_dbc

.PHONY: model_mc

model_mc: setup netlists layout extract
	rm -rf build/model_mc build/model_mc.md
	@mkdir -p build/model_mc
	signoff sim signoff/wurquadmix.toml model --corner tt --samples $(MODEL_SAMPLES) -j $(RECORD_PAIRS) $(SIM_FLAGS) \
	  --out build/model_mc/tt > build/model_mc/tt.log 2>&1 || true
	for sample in $$(seq 1 $(MODEL_SAMPLES)); do \
	  cp build/model_mc/tt/spec/model/tt_sample_$$sample/command.log build/model_mc/sample_$$sample.txt || exit 1; \
	done
	$(PYTHON) -m model.records figures $(addprefix build/model_mc/sample_,$(addsuffix .txt,$(shell seq 1 $(MODEL_SAMPLES)))) \
	  --names $(MODEL_MC_FIGURES) --out build/model_mc.md

# ---- LO edges, LO quadrature tolerance and output spurs -------------------------
# Each run's figures are printed again by model.post into a file named after the
# run, and model.records tabulates the files, which fails on a run that gave none.

EDGE_CORNERS  ?= tt ss_cold ff_hot ss_1v62_105c_high
EDGE_FIGURES  := gate_rise_worst_ps,gate_rise_mean_ps,gate_fall_worst_ps,gate_fall_mean_ps,\
  gate_duty_min,gate_duty_max,gate_q_error_deg,gate_q_error_plus_deg,gate_q_error_minus_deg,\
  pin_q_error_deg,driver_q_error_deg,pin_rise_mean_ps,pin_fall_mean_ps,driver_delay_mean_ps,lo_idd_ma,\
  switch_level_v
RECORD_PAIRS  ?= 2

edges: setup netlists layout extract $(RECORDS_CONFIG)
	rm -rf build/edges build/edges.md
	@mkdir -p build/edges
	for corner in $(EDGE_CORNERS); do echo $$corner; done | \
	  xargs -P $(RECORD_PAIRS) -L 1 sh -c 'signoff sim $(RECORDS_CONFIG) lo_edges --corner $$0 --samples 0 -j 1 \
	    $(SIM_FLAGS) --out build/edges/$$0 > build/edges/$$0.log 2>&1 || true'
	for corner in $(EDGE_CORNERS); do \
	  $(PYTHON) -m model.post lo_edges build/edges/$$corner/spec/lo_edges/$$corner > build/edges/$$corner.txt || exit 1; \
	done
	$(PYTHON) -m model.records figures $(EDGE_CORNERS:%=build/edges/%.txt) --names $(subst $(space),,$(EDGE_FIGURES)) \
	  --out build/edges.md
	for corner in $(EDGE_CORNERS); do \
	  level=$$(awk '$$1 == "switch_level_v" { print $$3 }' build/edges/$$corner.txt); \
	  signoff sim $(RECORDS_CONFIG) switch_op --schematic --corner $$corner --at level=$$level \
	    --out build/edges/switch_$$corner > build/edges/switch_$$corner.log 2>&1 || exit 1; \
	  grep -o 'vth_v = .*\|vov_v = .*\|ron_ohm = .*' build/edges/switch_$$corner/spec/switch_op/*/run.log \
	    > build/edges/switch_$$corner.txt || exit 1; \
	done
	$(PYTHON) -m model.records figures $(EDGE_CORNERS:%=build/edges/switch_%.txt) --names vth_v,vov_v,ron_ohm \
	  --out build/switch.md

# The LO drivers with mismatch: lo_edges at tt with signoff's fixed seeds.
EDGE_SAMPLES  ?= 8
EDGE_MC_FIGURES := gate_q_error_deg,gate_q_error_plus_deg,gate_q_error_minus_deg,driver_q_error_deg,\
  gate_duty_min,gate_duty_max,gate_rise_worst_ps,gate_fall_worst_ps

edges_mismatch: setup netlists layout extract $(RECORDS_CONFIG)
	rm -rf build/edges_mismatch build/edges_mismatch.md
	@mkdir -p build/edges_mismatch
	signoff sim $(RECORDS_CONFIG) lo_edges --corner tt --samples $(EDGE_SAMPLES) -j $(RECORD_PAIRS) $(SIM_FLAGS) \
	  --out build/edges_mismatch/tt > build/edges_mismatch/tt.log 2>&1 || true
	for sample in $$(seq 1 $(EDGE_SAMPLES)); do \
	  $(PYTHON) -m model.post lo_edges build/edges_mismatch/tt/spec/lo_edges/tt_sample_$$sample \
	    > build/edges_mismatch/sample_$$sample.txt || exit 1; \
	done
	$(PYTHON) -m model.records figures $(addprefix build/edges_mismatch/sample_,$(addsuffix .txt,$(shell seq 1 $(EDGE_SAMPLES)))) \
	  --names $(subst $(space),,$(EDGE_MC_FIGURES)) --out build/edges_mismatch.md

# Peak terminal voltages of the switches and of the last LO driver stage, at the
# corners of the edges record.
VOLTAGE_FIGURES := gate_max_v,gate_min_v,switch_vgs_max_v,switch_vgs_min_v,switch_vgd_max_v,\
  switch_vgd_min_v,switch_vds_max_v,switch_vds_min_v,driver_vgd_max_v,driver_vgd_min_v,\
  driver_n_vgs_max_v,driver_n_vgs_min_v,driver_n_vds_max_v,driver_n_vds_min_v,driver_p_vgs_max_v,\
  driver_p_vgs_min_v,driver_p_vds_max_v,driver_p_vds_min_v,supply_v,switch_level_v

voltages: setup netlists layout extract $(RECORDS_CONFIG)
	rm -rf build/voltages build/voltages.md
	@mkdir -p build/voltages
	for corner in $(EDGE_CORNERS); do echo $$corner; done | \
	  xargs -P $(RECORD_PAIRS) -L 1 sh -c 'signoff sim $(RECORDS_CONFIG) device_voltages --corner $$0 --samples 0 -j 1 \
	    $(SIM_FLAGS) --out build/voltages/$$0 > build/voltages/$$0.log 2>&1 || true'
	for corner in $(EDGE_CORNERS); do \
	  $(PYTHON) -m model.post device_voltages build/voltages/$$corner/spec/device_voltages/$$corner \
	    > build/voltages/$$corner.txt || exit 1; \
	done
	$(PYTHON) -m model.records figures $(EDGE_CORNERS:%=build/voltages/%.txt) --names $(subst $(space),,$(VOLTAGE_FIGURES)) \
	  --out build/voltages.md

# qdeg is the lag of LO_Q behind LO_I at the sources, so 91 is the standard bench.
QDEG_VALUES   ?= 91 96 101 111
QDEG_FIGURES  := ir_db,gain_db,image_gain_db,q_lag_deg,mix_image_dbc,filter_image_dbc

lo_quadrature: setup netlists layout extract
	rm -rf build/lo_quadrature build/lo_quadrature.md
	@mkdir -p build/lo_quadrature
	for qdeg in $(QDEG_VALUES); do echo $$qdeg; done | \
	  xargs -P $(RECORD_PAIRS) -L 1 sh -c 'signoff sim signoff/wurquadmix.toml chain_tone --corner tt --samples 0 \
	    --at qdeg=$$0 $(SIM_FLAGS) --out build/lo_quadrature/qdeg_$$0 > build/lo_quadrature/qdeg_$$0.log 2>&1 || true'
	for qdeg in $(QDEG_VALUES); do \
	  $(PYTHON) -m model.post chain_tone build/lo_quadrature/qdeg_$$qdeg/spec/chain_tone/tt_* \
	    > build/lo_quadrature/qdeg_$$qdeg.txt || exit 1; \
	done
	$(PYTHON) -m model.records figures $(QDEG_VALUES:%=build/lo_quadrature/qdeg_%.txt) --names $(QDEG_FIGURES) \
	  --out build/lo_quadrature.md

# The standard bench at tt, taken from the qdeg = 91 run of lo_quadrature.
SPUR_RUN      ?= build/lo_quadrature/qdeg_91/spec/chain_tone/tt_qdeg_91.0

spurs: setup
	$(PYTHON) -m model.spurs $(SPUR_RUN)/chain_tone.dat --out build/spurs.md

# The folded noise estimate of model_noise, two corners at a time, because each
# run holds one ngspice at a time and the run beside it may be a long record.
model_noise: setup netlists layout extract $(RECORDS_CONFIG)
	rm -rf build/model_noise build/model_noise.md
	@mkdir -p build/model_noise
	for corner in $(NOISE_CORNERS); do echo $$corner; done | \
	  xargs -P $(NOISE_JOBS) -L 1 sh -c 'signoff sim $(RECORDS_CONFIG) model_noise --corner $$0 --samples 0 -j 1 \
	    $(SIM_FLAGS) --out build/model_noise/$$0 > build/model_noise/$$0.log 2>&1 || true'
	@cat build/model_noise/*.log
	$(PYTHON) -m model.records noise $(addprefix build/model_noise/,$(NOISE_CORNERS)) --out build/model_noise.md

# Image rejection over 5 to 15 MHz on transistors. A pair W:I puts the wanted tone
# at +W MHz and the image at -I MHz, so every IF2 frequency is read once on each
# side. Each --at carries one parameter, because signoff reads a comma as a sweep.
band: setup netlists layout extract $(RECORDS_CONFIG)
	rm -rf build/band build/band.csv build/band.md
	@mkdir -p build/band
	for corner in $(BAND_CORNERS); do for pair in $(BAND_PAIRS); do echo $$corner $$pair; done; done | \
	  xargs -P $(RECORD_JOBS) -L 1 sh -c 'wanted=$${1%:*}; image=$${1#*:}; run=build/band/$$0/w$${wanted}_i$${image}; \
	    mkdir -p $$run && signoff sim $(RECORDS_CONFIG) chain_band --corner $$0 --samples 0 -j 1 $(SIM_FLAGS) \
	    --at ft1=$$((178 + wanted))e6 --at ft2=$$((178 - image))e6 --out $$run > $$run.log 2>&1 || true'
	$(PYTHON) -m model.records band build/band --corners $(subst $(space),$(comma),$(strip $(BAND_CORNERS))) \
	  --csv build/band.csv --out build/band.md

# chain_noise alone at each corner, for the noise by block. The main configuration's
# crossed-corner rows would add runs at other temperatures, so the scratch copy
# keeps only the locked rows, and of those only the noise row calls the bench.
NOISE_CONFIG   := build/noise.toml

$(NOISE_CONFIG): signoff/wurquadmix.toml
	@mkdir -p $(@D)
	{ echo 'include = "signoff/wurquadmix.limits.toml"'; \
	  awk '/^\[/ { skip = ($$0 == "[[fault]]" || $$0 == "[[spec]]") } /^include[ \t]*=/ { next } !skip' \
	  signoff/wurquadmix.toml; } > $@
	signoff validate $@ || { rm -f $@; exit 1; }

noise_blocks: setup netlists layout extract $(NOISE_CONFIG)
	rm -rf build/noise
	@mkdir -p build/noise
	for corner in $(NOISE_CORNERS); do echo $$corner; done | \
	  xargs -P $(NOISE_JOBS) -L 1 sh -c 'signoff sim $(NOISE_CONFIG) chain_noise --corner $$0 --samples 0 -j 1 \
	    $(SIM_FLAGS) --out build/noise/$$0 > build/noise/$$0.log 2>&1 || true'
	@grep -h '^row ' build/noise/*.log || true
	@for corner in $(NOISE_CORNERS); do grep -q "^chain_noise $$corner: vn_in_nv=" build/noise/$$corner.log || \
	  { echo "chain_noise at $$corner gave no figures (see build/noise/$$corner.log)"; exit 1; }; done

# ---- image leak by mismatch class -------------------------------------------------
# One chain_tone run at tt for each run of model/classes.py, each in its own scratch
# copy of the project under build/classes, and two switch_op runs whose gate drive
# differs by SWITCH_STEP, which turn the switch width step into a threshold. The
# seeds are the ir_mc figures of the CI run at 8dfd12e (doc/records.rst 12.2), and
# the record gives the mean, sigma and least of make mc100 at 49ff787 and the nominal
# (doc/records.rst 4). CLASS_RUNS picks some runs again, and the table then reads
# the others from the earlier runs.

CLASS_JOBS          ?= 2
CLASS_CORNER        ?= tt
CLASS_DIR           := build/classes/$(CLASS_CORNER)
CLASS_RUNS          ?= $(shell $(PYTHON) -m model.classes runs)
SWITCH_LEVEL        ?= 0.592
SWITCH_DRIVE        ?= 1.8
SWITCH_STEP         ?= 0.01
SWITCH_LOWERED       = $(shell awk 'BEGIN { print $(SWITCH_DRIVE) - $(SWITCH_STEP) }')
CLASS_SEEDS         ?= 65.1,83.7,79.7,62.5,58.1,66.4,63.9,73.1
CLASS_SEEDS_NOMINAL ?= 72.0
CLASS_RECORD        ?= 66.5,6.65,54.6,72.0

.PHONY: classes

classes: setup netlists layout extract $(RECORDS_CONFIG)
	rm -rf $(CLASS_RUNS:%=$(CLASS_DIR)/%) $(CLASS_RUNS:%=$(CLASS_DIR)/%.log) $(CLASS_DIR)/switch_* $(CLASS_DIR).md
	@mkdir -p $(CLASS_DIR)
	for run in $(CLASS_RUNS); do echo $$run; done | \
	  xargs -P $(CLASS_JOBS) -L 1 sh -c '$(PYTHON) -m model.classes build $$0 $(CLASS_DIR)/$$0/project \
	    > $(CLASS_DIR)/$$0.log 2>&1 && cd $(CLASS_DIR)/$$0/project && \
	    signoff sim signoff/wurquadmix.toml chain_tone --corner $(CLASS_CORNER) --samples 0 -j 1 \
	    --out $(CURDIR)/$(CLASS_DIR)/$$0/run >> $(CURDIR)/$(CLASS_DIR)/$$0.log 2>&1 || true'
	for drive in $(SWITCH_DRIVE) $(SWITCH_LOWERED); do \
	  signoff sim $(RECORDS_CONFIG) switch_op --schematic --corner $(CLASS_CORNER) --at level=$(SWITCH_LEVEL) --at vdd=$$drive \
	    --out $(CLASS_DIR)/switch_$$drive > $(CLASS_DIR)/switch_$$drive.log 2>&1 || exit 1; \
	done
	$(PYTHON) -m model.classes table $(CLASS_DIR) \
	  --switch $(CLASS_DIR)/switch_$(SWITCH_DRIVE) $(CLASS_DIR)/switch_$(SWITCH_LOWERED) --gate-step $(SWITCH_STEP) \
	  --seeds $(CLASS_SEEDS) --seeds-nominal $(CLASS_SEEDS_NOMINAL) \
	  --record $(CLASS_RECORD) --out $(CLASS_DIR).md

# ---- mismatch yield of the system model ------------------------------------------
# The model bench's block runs without its chain runs, once for each run of
# model/classes.py at each corner, each in its own scratch copy under
# build/model_yield, then two switch_op runs a corner at the switch level and
# supply of the nominal block runs. The record gives the least, mean and sigma of
# make mc100 at fe33b48 (doc/records.rst 4). MODEL_YIELD_RUNS picks some runs
# again, and the table then reads the others from the earlier runs.

MODEL_YIELD_CORNERS ?= tt ff_hot
MODEL_YIELD_JOBS    ?= 2
MODEL_YIELD_DIR     := build/model_yield
MODEL_YIELD_RUNS    ?= $(shell $(PYTHON) -m model.spread runs)
MODEL_YIELD_RECORD  ?= tt:62.9,71.8,6.04 ff_hot:61.2,70.7,7.29

.PHONY: model_yield

model_yield: setup netlists layout extract $(RECORDS_CONFIG)
	rm -rf $(foreach corner,$(MODEL_YIELD_CORNERS),$(MODEL_YIELD_RUNS:%=$(MODEL_YIELD_DIR)/$(corner)/%) \
	  $(MODEL_YIELD_RUNS:%=$(MODEL_YIELD_DIR)/$(corner)/%.log) $(MODEL_YIELD_DIR)/$(corner)/ron_*) $(MODEL_YIELD_DIR).md
	for corner in $(MODEL_YIELD_CORNERS); do mkdir -p $(MODEL_YIELD_DIR)/$$corner; \
	  for run in $(MODEL_YIELD_RUNS); do echo $$corner $$run; done; done | \
	  xargs -P $(MODEL_YIELD_JOBS) -L 1 sh -c 'run=$(MODEL_YIELD_DIR)/$$0/$$1; \
	    $(PYTHON) -m model.spread build $$1 $$run/project > $$run.log 2>&1 && cd $$run/project && \
	    signoff sim build/model_yield.toml model_blocks --corner $$0 --samples 0 -j 1 $(SIM_FLAGS) \
	    --out $(CURDIR)/$$run/run >> $(CURDIR)/$$run.log 2>&1 || true'
	for corner in $(MODEL_YIELD_CORNERS); do \
	  set -- $$($(PYTHON) -m model.spread drive $(MODEL_YIELD_DIR)/$$corner/nominal/run --gate-step $(SWITCH_STEP)); \
	  test $$# -eq 3 || { echo "no switch level at $$corner (see $(MODEL_YIELD_DIR)/$$corner/nominal.log)"; exit 1; }; \
	  level=$$1; for drive in nominal:$$2 lowered:$$3; do \
	    signoff sim $(RECORDS_CONFIG) switch_op --schematic --corner $$corner --at level=$$level --at vdd=$${drive#*:} \
	      --out $(MODEL_YIELD_DIR)/$$corner/ron_$${drive%:*} > $(MODEL_YIELD_DIR)/$$corner/ron_$${drive%:*}.log 2>&1 \
	      || exit 1; \
	  done; done
	$(PYTHON) -m model.spread table $(MODEL_YIELD_DIR) --corners $(subst $(space),$(comma),$(strip $(MODEL_YIELD_CORNERS))) \
	  --gate-step $(SWITCH_STEP) $(addprefix --record ,$(MODEL_YIELD_RECORD)) --out $(MODEL_YIELD_DIR).md

# ---- datasheet plots from the recorded runs -------------------------------------
# No simulation runs here. Each plot reads its record and fails naming a missing
# file. PLOTS picks some of them (make plots PLOTS=band).

PLOTS        ?= band mc100 noise
PLOT_CORNERS := $(subst $(space),$(comma),$(strip $(BAND_CORNERS)))

plots: $(addprefix plot_,$(PLOTS))

plot_setup:
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q matplotlib

plot_band: plot_setup
	$(PYTHON) -m model.plots band build/band.csv --runs build/band --model build/model \
	  --corners $(PLOT_CORNERS) --out doc/ir_band.png

plot_mc100: plot_setup
	$(PYTHON) -m model.plots mc100 build/mc100 --corners $(subst $(space),$(comma),$(strip $(MC_CORNERS))) \
	  --samples $(SAMPLES) --out doc/mc100_hist.png

plot_noise: plot_setup
	$(PYTHON) -m model.plots noise build/noise --corners $(subst $(space),$(comma),$(strip $(NOISE_CORNERS))) \
	  --out doc/noise_blocks.png

# ---- model against a mixer_core error, on a scratch copy ----------------------
# One isolation resistor is made 2% long in copies of both the schematic and the
# extracted mixer_core, because signoff refuses an extracted netlist that does
# not match the schematic. The model bench and chain_tone then run on the copy.

ISO_NETS    ?= i1p,i1p_iquad
ISO_FACTOR  ?= 1.02
ISO_DIR     := build/isolation
ISO_CONFIG  := $(ISO_DIR)/config.toml

.PHONY: model_isolation

$(ISO_CONFIG): signoff/wurquadmix.toml $(NETLISTS) $(EXTRACT_DIR)/mixer_core.spice model/perturb.py
	rm -rf $(ISO_DIR)
	@mkdir -p $(ISO_DIR)/xschem $(ISO_DIR)/extracted
	cp $(NETLISTS) $(ISO_DIR)/xschem/
	$(PYTHON) -m model.perturb --nets $(ISO_NETS) --factor $(ISO_FACTOR) \
	  build/xschem/mixer_core.spice:$(ISO_DIR)/xschem/mixer_core.spice \
	  $(EXTRACT_DIR)/mixer_core.spice:$(ISO_DIR)/extracted/mixer_core.spice
	{ echo 'include = "signoff/wurquadmix.limits.toml"'; \
	  awk '/^\[/ { fault = ($$0 == "[[fault]]") } /^include[ \t]*=/ { next } !fault' signoff/wurquadmix.toml | \
	  sed -e 's#"build/xschem/{cell}.spice"#"$(ISO_DIR)/xschem/{cell}.spice"#' \
	      -e 's#"$(EXTRACT_DIR)/mixer_core.spice"#"$(ISO_DIR)/extracted/mixer_core.spice"#'; } > $@
	grep -q '$(ISO_DIR)/extracted/mixer_core.spice' $@ || { rm -f $@; exit 1; }
	signoff validate $@ || { rm -f $@; exit 1; }

model_isolation: setup netlists layout extract $(ISO_CONFIG)
	rm -rf $(ISO_DIR)/model $(ISO_DIR)/chain_tone
	signoff sim $(ISO_CONFIG) model --corner tt --samples 0 -j 1 --out $(ISO_DIR)/model \
	  > $(ISO_DIR)/model.log 2>&1 & \
	signoff sim $(ISO_CONFIG) chain_tone --corner tt --samples 0 -j 1 --out $(ISO_DIR)/chain_tone \
	  > $(ISO_DIR)/chain_tone.log 2>&1 & wait
	grep -h '^chain_tone\|^model' $(ISO_DIR)/chain_tone.log $(ISO_DIR)/model.log
	@grep -q 'ir_delta_db' $(ISO_DIR)/model.log || { echo "the model bench gave no figures"; exit 1; }
	@grep -q 'ir_db' $(ISO_DIR)/chain_tone.log || { echo "chain_tone gave no figures"; exit 1; }
