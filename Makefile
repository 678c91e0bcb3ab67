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
bench_sim := sparam
bench_cal := startup

.PHONY: all logic test sim cal iip3 crossings signoff gmid cases layout extract model datasheet clean

all: logic layout

logic:
	$(MAKE) -C logic

test: logic
	python3 -m pytest
	$(MAKE) -C logic test

# ------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------
# One run at the corner asked for, no mismatch samples. signoff sim judges
# every row of the bench there and may report a miss (the power row holds
# at tt only); the summary line fails only when the simulation did.
sim cal: logic | build
	signoff sim $(CONFIG) $(bench_$@) --corner $(corner) $(at) --samples 0 --out build/$@ | tee build/$@.log
	python3 -m jialna.report $(bench_$@) build/$@.log

build:
	mkdir -p $@

iip3:
	signoff sim $(CONFIG) iip3 --corner tt

# Each block's shortest bench once at the crossings of the ranges, kept
# in doc/notes/crossings.rst. Outside CI.
CROSSINGS := ff_hot_1v62,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,ff_hot_high_rc
crossings: logic
	signoff sim crossings/crossings.toml gm_bias input_stage active_inductor comparator bias_dac gain_chain \
	    --corner $(CROSSINGS) --samples 0 --out build/crossings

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
# Layout
# ------------------------------------------------------------------
# The GDS stays under build/; the picture is committed for the docs.
layout:
	python3 layout/lna_core.py --out build/layout/lna_core.gds --png doc/figures/lna_core_layout.png

# Magic's extraction of the drawn core, then the whole amplifier's
# sparam and startup benches at tt on it.
extract: layout logic
	signoff extract signoff/lna_core.toml lna_core
	signoff sim $(CONFIG) sparam startup --corner tt --samples 0 --out build/extract

# ------------------------------------------------------------------
# Model and datasheet
# ------------------------------------------------------------------
# The model bench and the comparator at the five corners, then the
# mismatch runs at tt that the sweep draws from, then the sweep itself.
# Its result is written to doc/model and doc/figures, failures too.
SEEDS   ?= 200
JOBS    ?= 8
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
model: logic
	signoff sim $(CONFIG) model comparator --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/model/corners
	signoff sim model/yield.toml comparator latch_offset mismatch --corner tt --samples 30 -j $(JOBS) --out build/model/mismatch
	python3 -m jialna.yield_sweep --seeds $(SEEDS) --command "make model SEEDS=$(SEEDS)"

# From the last whole sign-off run (make signoff) and the last sweep.
datasheet:
	python3 -m jialna.datasheet

clean:
	rm -rf build
	$(MAKE) -C logic clean
