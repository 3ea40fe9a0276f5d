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
