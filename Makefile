# ============================================================================
# Makefile -- estuary-mixer simulations and tests
# ============================================================================

CONFIG := signoff/estuary_mixer.toml
CORNER ?= tt

.PHONY: all sim test signoff clean

all: test sim

# whole mixer at one corner
sim:
	signoff sim $(CONFIG) gain --corner $(CORNER)
	signoff sim $(CONFIG) iftone --corner $(CORNER)

# unit tests of the measurement scripts
test:
	python3 -m pytest -q tests

# every check at every corner
signoff:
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

.PHONY: crossings mismatch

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
MISMATCH_DOC             ?= doc/mismatch.rst

VENV          := build/venv
CROSSING_RUNS := build/crossings
MISMATCH_RUNS := build/mismatch
VALUES        := spec/values.csv

# s11_post.py needs scikit-rf from the project's venv
crossings mismatch: export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

crossings: $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),$(CROSSING_RUNS)/$(bench)/$(corner)/$(VALUES)))
	python3 sweeps/table.py crossings $(CROSSINGS) $(CROSSING_RUNS) $(CROSSINGS_DOC) \
	  --benches $(CROSSING_BENCHES) --corners $(CROSSING_CORNERS)

mismatch: $(foreach corner,$(MISMATCH_CORNERS),$(MISMATCH_RUNS)/$(corner)/$(VALUES))
	python3 sweeps/table.py mismatch $(CONFIG) $(MISMATCH_RUNS) $(MISMATCH_DOC) \
	  --corners $(MISMATCH_CORNERS)

# one run per bench and crossing
# A run that misses a row exits 1 but still writes its table, which records
# the miss, so the error is ignored here and the table script stops on any
# run that wrote nothing.
$(CROSSING_RUNS)/%/$(VALUES):
	@test -x $(VENV)/bin/python || { echo "crossings: $(VENV) with scikit-rf is missing" >&2; exit 1; }
	rm -rf $(CROSSING_RUNS)/$*
	mkdir -p $(dir $(CROSSING_RUNS)/$*)
	-signoff sim $(CROSSINGS) $(firstword $(subst /, ,$*)) --corner $(lastword $(subst /, ,$*)) \
	  --out $(CROSSING_RUNS)/$* > $(CROSSING_RUNS)/$*.log 2>&1

# one trim run per corner, every sample held over the rows' own supply
# and temperature points
# The tt samples are read at 27 C and 1.8 V only. At the rows' four points
# the 100 samples would be 400 trim runs, about 18 CPU hours on the
# extracted core.
$(MISMATCH_RUNS)/%/$(VALUES):
	rm -rf $(MISMATCH_RUNS)/$*
	mkdir -p $(MISMATCH_RUNS)
	-signoff sim $(CONFIG) trim --corner $* --samples $(MISMATCH_SAMPLES_$*) $(MISMATCH_AT_$*) \
	  -j $(MISMATCH_CORES) --out $(MISMATCH_RUNS)/$* > $(MISMATCH_RUNS)/$*.log 2>&1

# ----------------------------------------------------------------------------
# Layout of mixer_core
# ----------------------------------------------------------------------------

.PHONY: layout layout-png

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# A script error leaves no GDS, which the test catches.
layout:
	mkdir -p build/gds
	rm -f build/gds/mixer_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mixer_core.tcl < /dev/null
	test -s build/gds/mixer_core.gds

layout-png: layout
	klayout -zz -r layout/png.py
