# ============================================================================
# Makefile -- estuary-mixer simulations and tests
# ============================================================================

CONFIG  := signoff/estuary_mixer.toml
CORNER  ?= tt
VENV    := build/venv
GDS     := build/gds/mixer_core.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Every recipe finds the project's Python packages first. The venv itself
# is made with the machine's own python3, from the PATH make started with.
HOST_PATH := $(PATH)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv sim test signoff clean

all: test sim

# pinned Python packages in build/venv
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	PATH="$(HOST_PATH)" python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# whole mixer at one corner, on the drawn core
sim: venv $(GDS)
	signoff sim $(CONFIG) gain --corner $(CORNER)
	signoff sim $(CONFIG) iftone --corner $(CORNER)

# unit tests of the measurement scripts
test: venv
	python3 -m pytest -q tests

# every check at every corner
signoff: venv $(GDS)
	signoff run $(CONFIG)

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Crossings and mismatch, outside CI
# ----------------------------------------------------------------------------
# Every signoff sim gets its own folder, and a second make only redoes the
# runs that left no values.csv. Remove a run's folder to make it again.
# make -j2 crossings runs two crossing runs at a time. A mismatch run
# already uses MISMATCH_CORES, so make mismatch takes no -j.

.PHONY: crossings crossings-lo mismatch

CROSSINGS        := sweeps/crossings.toml
CROSSING_CORNERS ?= ss_cold_typ_rc ff_hot_low_vdd ss_hot_low_vdd ss_cold_low_rc ff_cold_high_rc
CROSSING_BENCHES ?= gain trim noise s11 stability startup
CROSSINGS_DOC    ?= doc/crossings.rst

MISMATCH_CORNERS         ?= ss_cold ff_hot tt
MISMATCH_SAMPLES_ss_cold ?= 30
MISMATCH_SAMPLES_ff_hot  ?= 30
MISMATCH_SAMPLES_tt      ?= 100
MISMATCH_CORES           ?= 2
MISMATCH_AT_tt           ?= --at temp=27 --at vdd=1.8
MISMATCH_VIEW            ?=
MISMATCH_DOC             ?= doc/mismatch.rst

CROSSING_RUNS := build/crossings
MISMATCH_RUNS := build/mismatch
VALUES        := spec/values.csv

crossings: $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),$(CROSSING_RUNS)/$(bench)/$(corner)/$(VALUES)))
	python3 sweeps/table.py crossings $(CROSSINGS) $(CROSSING_RUNS) $(CROSSINGS_DOC) \
	  --benches $(CROSSING_BENCHES) --corners $(CROSSING_CORNERS)

# The LO-level row has a section of its own, so that it can be run without
# the other benches.
crossings-lo: $(foreach corner,$(CROSSING_CORNERS),$(CROSSING_RUNS)/lo_level/$(corner)/$(VALUES))
	python3 sweeps/table.py crossings $(CROSSINGS) $(CROSSING_RUNS) $(CROSSINGS_DOC) \
	  --benches lo_level --corners $(CROSSING_CORNERS) --section "LO level" \
	  --target crossings-lo

mismatch: $(foreach corner,$(MISMATCH_CORNERS),$(MISMATCH_RUNS)/$(corner)/$(VALUES))
	python3 sweeps/table.py mismatch $(CONFIG) $(MISMATCH_RUNS) $(MISMATCH_DOC) \
	  --corners $(MISMATCH_CORNERS)

# one run per bench and crossing
# A run that misses a row exits 1 but still writes its table, which records
# the miss, so the error is ignored here and the table script stops on any
# run that wrote nothing.
$(CROSSING_RUNS)/%/$(VALUES): | venv $(GDS)
	rm -rf $(CROSSING_RUNS)/$*
	mkdir -p $(dir $(CROSSING_RUNS)/$*)
	-signoff sim $(CROSSINGS) $(firstword $(subst /, ,$*)) --corner $(lastword $(subst /, ,$*)) \
	  --out $(CROSSING_RUNS)/$* > $(CROSSING_RUNS)/$*.log 2>&1

# one trim run per corner, every sample held over the rows' own supply
# and temperature points
# The tt samples are read at 27 C and 1.8 V only. At the rows' four points
# the 100 samples would be 400 trim runs, about 18 CPU hours on the
# extracted core. MISMATCH_VIEW=--schematic runs every block on its schematic.
$(MISMATCH_RUNS)/%/$(VALUES): | venv $(GDS)
	rm -rf $(MISMATCH_RUNS)/$*
	mkdir -p $(MISMATCH_RUNS)
	-signoff sim $(CONFIG) trim --corner $* --samples $(MISMATCH_SAMPLES_$*) $(MISMATCH_AT_$*) $(MISMATCH_VIEW) \
	  -j $(MISMATCH_CORES) --out $(MISMATCH_RUNS)/$* > $(MISMATCH_RUNS)/$*.log 2>&1

# ----------------------------------------------------------------------------
# Two-tone test
# ----------------------------------------------------------------------------
# One low-mode run per tone level at one corner (tt unless TWOTONE_CORNER
# names ss_cold), on the drawn core. A level is given in dBm per tone with m
# for the minus sign (m30 is -30 dBm). make -j2 twotone runs both levels at
# once. The model's IIP3 at the same corner is read from the model figures of
# make sweeps when they exist; MODEL_IIP3=DBM gives it instead. The record
# goes to doc/twotone.rst at tt and doc/twotone_CORNER.rst elsewhere, and its
# plot beside it.

.PHONY: twotone

TWOTONE         := sweeps/twotone.toml
TWOTONE_CORNER  ?= tt
TWOTONE_LEVELS  ?= m30 m20
TWOTONE_RUNS    := build/twotone/$(TWOTONE_CORNER)
TWOTONE_NAME    := $(if $(filter tt,$(TWOTONE_CORNER)),twotone,twotone_$(TWOTONE_CORNER))
TWOTONE_DOC     ?= doc/$(TWOTONE_NAME).rst
TWOTONE_PLOT    := $(subst twotone,twotone_im3,$(TWOTONE_NAME)).png
MODEL_IIP3      ?=
TWOTONE_MODEL    = $(if $(MODEL_IIP3),--model-iip3 $(MODEL_IIP3),$(if $(wildcard $(SWEEP_MODEL)),--model $(SWEEP_MODEL)))

twotone: $(foreach level,$(TWOTONE_LEVELS),$(TWOTONE_RUNS)/$(level)/$(VALUES))
	python3 sweeps/twotone.py $(foreach level,$(TWOTONE_LEVELS),$(TWOTONE_RUNS)/$(level)) \
	  --doc $(TWOTONE_DOC) $(TWOTONE_MODEL)
	python3 sweeps/plots.py doc --twotone $(foreach level,$(TWOTONE_LEVELS),$(TWOTONE_RUNS)/$(level)) \
	  --twotone-plot $(TWOTONE_PLOT) $(TWOTONE_MODEL)

# one run per level
# A failed run loses its values.csv, so that the next make repeats it.
$(TWOTONE_RUNS)/%/$(VALUES): | venv $(GDS)
	rm -rf $(TWOTONE_RUNS)/$*
	mkdir -p $(TWOTONE_RUNS)
	signoff sim $(TWOTONE) twotone --corner $(TWOTONE_CORNER) --at pin_dbm=$(subst m,-,$*) \
	  --out $(TWOTONE_RUNS)/$* > $(TWOTONE_RUNS)/$*.log 2>&1 \
	  || { rm -f $@; tail -5 $(TWOTONE_RUNS)/$*.log >&2; exit 1; }

# ----------------------------------------------------------------------------
# Layout of mixer_core
# ----------------------------------------------------------------------------

.PHONY: layout layout-png

# make layout always redraws, as the planted layout fault needs. The GDS
# rule redraws only when the script is newer. A script error leaves no GDS.
layout:
	rm -f $(GDS)
	$(MAKE) $(GDS)

$(GDS): layout/mixer_core.tcl
	mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mixer_core.tcl < /dev/null
	test -s $@

layout-png: venv layout
	klayout -zz -r layout/png.py

# ----------------------------------------------------------------------------
# Resistance record of mixer_core
# ----------------------------------------------------------------------------
# The gain and trim benches at each corner, once with mixer_core extracted
# with resistance and capacitance (sweeps/rc.toml) and once with capacitance
# only (the sign-off configuration). An rc gain run takes about 25 CPU
# minutes at tt, so make -j4 rc is the usual call. As with the crossings, a
# second make redoes only the runs that left no values.csv.

.PHONY: rc

RC         := sweeps/rc.toml
RC_CORNERS ?= tt ss_cold ff_hot
RC_RUNS    := build/rc
RC_DOC     ?= doc/layout.rst

rc: $(foreach extraction,c rc,$(foreach bench,gain trim,$(foreach corner,$(RC_CORNERS),$(RC_RUNS)/$(extraction)/$(bench)/$(corner)/$(VALUES))))
	python3 sweeps/table.py rc $(RC) $(RC_RUNS) $(RC_DOC) --corners $(RC_CORNERS)

# one run per extraction, bench and corner
define rc_run
rm -rf $(RC_RUNS)/$(1)/$(2)
mkdir -p $(dir $(RC_RUNS)/$(1)/$(2))
-signoff sim $(3) $(firstword $(subst /, ,$(2))) --corner $(lastword $(subst /, ,$(2))) \
  $(if $(filter trim/%,$(2)),--samples 0) --out $(RC_RUNS)/$(1)/$(2) > $(RC_RUNS)/$(1)/$(2).log 2>&1
endef

$(RC_RUNS)/rc/%/$(VALUES): | venv $(GDS)
	$(call rc_run,rc,$*,$(RC))

$(RC_RUNS)/c/%/$(VALUES): | venv $(GDS)
	$(call rc_run,c,$*,$(CONFIG))

# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------
# Whole mixer with mixer_core extracted, outside CI. make layout must have
# written build/gds/mixer_core.gds first. As with the crossings, a second make
# redoes only the runs that left no values.csv, and make -j2 sweeps runs two
# at a time.

.PHONY: sweeps plots

SWEEPS         := sweeps/sweeps.toml
SWEEP_RUNS     := build/sweeps
SWEEP_RF_MHZ   ?= 2405 2430 2455 2480
SWEEP_LO_MV    ?= 150 200 300 450 600
SWEEP_EDGE_MHZ ?= 2405 2480
SWEEP_EDGE_MV  ?= 150 300
SWEEP_CORNERS  ?= tt ss_cold ff_hot
SWEEP_MODEL    ?= $(SWEEP_RUNS)/model.json
SWEEPS_DOC     ?= doc/sweeps.rst

SWEEP_NAMES := $(foreach mhz,$(SWEEP_RF_MHZ),tone_high_$(mhz) tone_low_$(mhz)) \
               $(foreach corner,$(SWEEP_CORNERS),s11_$(corner) trim_$(corner) \
                 $(foreach mv,$(SWEEP_LO_MV),lo_$(mv)_$(corner)) \
                 $(foreach mhz,$(SWEEP_EDGE_MHZ),$(foreach mv,$(SWEEP_EDGE_MV),edge_$(mhz)_$(mv)_$(corner))))

sweeps: $(foreach name,$(SWEEP_NAMES),$(SWEEP_RUNS)/$(name)/$(VALUES)) $(SWEEP_MODEL)
	python3 sweeps/records.py $(SWEEP_RUNS) $(SWEEP_RUNS)/results.json $(SWEEPS_DOC) \
	  --rf-mhz $(SWEEP_RF_MHZ) --lo-mv $(SWEEP_LO_MV) --corners $(SWEEP_CORNERS) \
	  --edge-mhz $(SWEEP_EDGE_MHZ) --edge-mv $(SWEEP_EDGE_MV) \
	  $(if $(SWEEP_MODEL),--model $(SWEEP_MODEL))

plots: venv
	python3 sweeps/plots.py $(SWEEP_RUNS)/results.json doc $(if $(SWEEP_MODEL),--model $(SWEEP_MODEL))

# one signoff sim per point
# A run's error is ignored here so that the other runs go on. records.py
# then lists the run that gave no figure and exits 1. Remove a run's folder
# to make it again.
define sweep_run
rm -rf $(SWEEP_RUNS)/$(1)
mkdir -p $(SWEEP_RUNS)
-signoff sim $(2) --out $(SWEEP_RUNS)/$(1) > $(SWEEP_RUNS)/$(1).log 2>&1
endef

$(SWEEP_RUNS)/tone_high_%/$(VALUES): | venv $(GDS)
	$(call sweep_run,tone_high_$*,$(SWEEPS) tone --corner tt --at frf=$*e6 --at mode_high=1)

$(SWEEP_RUNS)/tone_low_%/$(VALUES): | venv $(GDS)
	$(call sweep_run,tone_low_$*,$(SWEEPS) tone --corner tt --at frf=$*e6 --at mode_high=0)

# lo_MV_CORNER and edge_MHZ_MV_CORNER, where a corner name may hold an
# underscore
$(SWEEP_RUNS)/lo_%/$(VALUES): | venv $(GDS)
	$(call sweep_run,lo_$*,$(SWEEPS) tone --corner $(word 2,$(subst _, ,$*))$(if $(word 3,$(subst _, ,$*)),_$(word 3,$(subst _, ,$*))) \
	  --at lo_peak=$(word 1,$(subst _, ,$*))e-3)

$(SWEEP_RUNS)/edge_%/$(VALUES): | venv $(GDS)
	$(call sweep_run,edge_$*,$(SWEEPS) tone --corner $(word 3,$(subst _, ,$*))$(if $(word 4,$(subst _, ,$*)),_$(word 4,$(subst _, ,$*))) \
	  --at frf=$(word 1,$(subst _, ,$*))e6 --at lo_peak=$(word 2,$(subst _, ,$*))e-3)

$(SWEEP_RUNS)/s11_%/$(VALUES):
	$(call sweep_run,s11_$*,$(CONFIG) s11 --corner $*)

# The model's drop against code is read at 27 C and 1.8 V, as the trim
# search reads the transistors, and its IIP3 at the corner itself.
$(SWEEP_RUNS)/model.json: $(foreach corner,$(SWEEP_CORNERS),$(SWEEP_RUNS)/model_$(corner)/$(VALUES) $(SWEEP_RUNS)/model_search_$(corner)/$(VALUES))
	python3 sweeps/model_records.py $(SWEEP_RUNS) $@ --corners $(SWEEP_CORNERS)

$(SWEEP_RUNS)/model_search_%/$(VALUES): | venv $(GDS)
	$(call sweep_run,model_search_$*,$(CONFIG) model --corner $* --at temp=27 --at vdd=1.8)

$(SWEEP_RUNS)/model_%/$(VALUES): | venv $(GDS)
	$(call sweep_run,model_$*,$(CONFIG) model --corner $*)

$(SWEEP_RUNS)/trim_%/$(VALUES): | venv $(GDS)
	$(call sweep_run,trim_$*,$(CONFIG) trim --corner $* --samples 0)
