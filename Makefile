# ------------------------------------------------------------------
# Makefile  Build, simulation and test targets of jialna
# ------------------------------------------------------------------

CORNER ?= tt
VDD    ?=
TEMP   ?=
CONFIG := signoff/jialna.toml

# Process letters map to the limits file's corners; VDD and TEMP move
# the conditions from there.
corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_cold
corner   = $(or $(corner_$(CORNER)),$(error CORNER must be tt, ss or ff))
at       = $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: all logic test sim cal iip3 signoff gmid cases layout extract model datasheet clean

all: logic

logic:
	$(MAKE) -C logic

test: logic
	python3 -m pytest
	$(MAKE) -C logic test

# ------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------
sim: logic
	signoff sim $(CONFIG) sparam --corner $(corner) $(at)

cal: logic
	signoff sim $(CONFIG) startup --corner $(corner) $(at)

iip3:
	signoff sim $(CONFIG) iip3 --corner tt

signoff: logic
	signoff run $(CONFIG)

# ------------------------------------------------------------------
# Generated inputs
# ------------------------------------------------------------------
gmid:
	python3 gmid/gmid.py --out gmid

cases:
	python3 tests/cases/make_cases.py

# ------------------------------------------------------------------
# Parts not built yet
# ------------------------------------------------------------------
layout extract model datasheet:
	@echo "make $@: not built yet" >&2
	@exit 1

clean:
	rm -rf build
	$(MAKE) -C logic clean
