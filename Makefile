# ------------------------------------------------------------------
# Makefile  Build, simulation and test targets of jialna
# ------------------------------------------------------------------

CONFIG  := signoff/jialna.toml
LAYOUT  := build/layout/lna_core.gds
COSIM   := logic/build/jialna_cal_cosim.vvp
PYTHON  := python3

# User variables are taken from the command line only. They are kept out
# of the recipes' environment and out of the sub-makes, because tools
# read some of these names themselves (iverilog takes TEMP as its
# temporary folder).
given    = $(if $(filter command line,$(origin $(1))),$($(1)),$(2))
CORNER_IN := $(call given,CORNER,tt)
VDD_IN    := $(call given,VDD,)
TEMP_IN   := $(call given,TEMP,)
SEEDS_IN  := $(call given,SEEDS,200)
JOBS_IN   := $(call given,JOBS,8)
unexport CORNER VDD TEMP SEEDS JOBS
MAKEOVERRIDES :=

# ------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------
# Bad input stops make here, before anything is built or simulated.
checked = $(shell $(PYTHON) -m jialna.conditions $(1) 2>&1)
refuse  = $(error $(or $(1),the input check printed nothing; python3 -m jialna.conditions must run from the project's root))

ifneq ($(filter sim cal,$(MAKECMDGOALS)),)
  CONDITIONS := $(call checked,corner '$(CORNER_IN)' '$(VDD_IN)' '$(TEMP_IN)')
  ifneq ($(firstword $(CONDITIONS)),ok)
    $(call refuse,$(CONDITIONS))
  endif
  SIGNOFF_AT := $(wordlist 2,$(words $(CONDITIONS)),$(CONDITIONS))
endif

ifneq ($(filter model,$(MAKECMDGOALS)),)
  COUNTS := $(call checked,count SEEDS '$(SEEDS_IN)' JOBS '$(JOBS_IN)')
  ifneq ($(firstword $(COUNTS)),ok)
    $(call refuse,$(COUNTS))
  endif
endif

# A variable that the goal does not take would be ignored without a word.
on_line   = $(strip $(foreach name,$(1),$(if $(filter command line,$(origin $(name))),$(name))))
goals     := $(or $(MAKECMDGOALS),help)
ifneq ($(call on_line,CORNER VDD TEMP),)
  ifneq ($(filter-out sim cal,$(goals)),)
    $(error make $(filter-out sim cal,$(goals)) takes none of $(call on_line,CORNER VDD TEMP): CORNER, VDD and TEMP are for make sim and make cal)
  endif
endif
ifneq ($(call on_line,SEEDS JOBS),)
  ifneq ($(filter-out model,$(goals)),)
    $(error make $(filter-out model,$(goals)) takes none of $(call on_line,SEEDS JOBS): SEEDS and JOBS are for make model)
  endif
endif

bench_sim := sparam
bench_cal := startup

.PHONY: help all logic test sim cal iip3 crossings signoff gmid cases layout extract model datasheet clean

help:
	@echo "make targets of jialna"
	@echo "  make sim CORNER=ss VDD=1.62 TEMP=-40  whole amplifier: calibration, S-parameters, .noise, Rollett K"
	@echo "  make cal CORNER=ff TEMP=85            start-up calibration transient with the logic"
	@echo "  make iip3                             two-tone intercept at tt after calibration"
	@echo "  make layout                           draws lna_core into $(LAYOUT)"
	@echo "  make extract                          Magic's extraction, then sparam and startup at tt on it"
	@echo "  make test                             pytest and the logic's testbenches"
	@echo "  make signoff                          signoff run $(CONFIG), every row at every corner"
	@echo "  make model SEEDS=200 JOBS=8           the model's calibration yield over seeds"
	@echo "  make datasheet                        doc/datasheet.rst from the last make signoff and make model"
	@echo "  make crossings                        block benches at the crossings of the ranges"
	@echo "  make gmid | cases | all | clean       gm/ID tables, test cases, logic and layout, removes build/"
	@echo "CORNER is tt, ss, ff, ss_cold, ss_hot, ff_cold or ff_hot; VDD 1.62 to 1.98 V; TEMP -40 to 85 C."

all: logic layout

logic:
	$(MAKE) -C logic

$(COSIM): logic/jialna_cal.sv logic/jialna_cal_cosim.sv
	$(MAKE) -C logic

test: $(COSIM)
	$(PYTHON) -m pytest
	$(MAKE) -C logic test

# ------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------
# One run at the condition asked for, no mismatch samples. signoff sim
# judges every row of the bench there and may report a miss (the power
# row holds at tt only); the summary line fails only when the simulation
# did.
sim cal: $(COSIM) $(LAYOUT) | build
	signoff sim $(CONFIG) $(bench_$@) $(SIGNOFF_AT) --samples 0 --out build/$@ | tee build/$@.log
	$(PYTHON) -m jialna.report $@ $(bench_$@) build/$@.log build/$@

build:
	mkdir -p $@

iip3: $(COSIM) $(LAYOUT) | build
	signoff sim $(CONFIG) iip3 --corner tt --samples 0 --out build/iip3 | tee build/iip3.log
	$(PYTHON) -m jialna.report iip3 iip3 build/iip3.log build/iip3

# Each block's shortest bench and the whole amplifier's sparam and
# startup benches once at the crossings of the ranges, kept in
# doc/notes/crossings.rst. Outside CI. signoff sim exits 1, and so make,
# while a row misses at a crossing; the misses stand in signoff/pending.
CROSSINGS := ff_hot_1v62,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,ff_hot_high_rc
crossings: $(COSIM) $(LAYOUT)
	signoff sim crossings/crossings.toml gm_bias input_stage active_inductor comparator bias_dac gain_chain \
	    sparam startup --corner $(CROSSINGS) --samples 0 --out build/crossings

signoff: $(COSIM) $(LAYOUT)
	signoff run $(CONFIG)

# ------------------------------------------------------------------
# Generated inputs
# ------------------------------------------------------------------
gmid:
	$(PYTHON) gmid/gmid.py --out gmid

cases:
	$(PYTHON) tests/cases/make_cases.py

# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------
# The GDS stays under build/; the picture is committed for the docs.
layout:
	$(PYTHON) layout/lna_core.py --out $(LAYOUT) --png doc/figures/lna_core_layout.png

$(LAYOUT): $(wildcard layout/*.py)
	$(PYTHON) layout/lna_core.py --out $@

# Magic's extraction of the drawn core, then the whole amplifier's
# sparam and startup benches at tt on it.
extract: layout $(COSIM) | build
	signoff extract signoff/lna_core.toml lna_core
	signoff sim $(CONFIG) sparam startup --corner tt --samples 0 --out build/extract | tee build/extract.log
	$(PYTHON) -m jialna.report extract sparam build/extract.log build/extract
	$(PYTHON) -m jialna.report extract startup build/extract.log build/extract

# ------------------------------------------------------------------
# Model and datasheet
# ------------------------------------------------------------------
# The model bench and the comparator at the five corners, then the
# mismatch runs at tt that the sweep draws from, then the sweep itself.
# Its result is written to doc/model and doc/figures, failures too.
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
model: $(COSIM) $(LAYOUT)
	signoff sim $(CONFIG) model comparator --corner $(CORNERS) --samples 0 -j $(JOBS_IN) --out build/model/corners
	signoff sim model/yield.toml comparator latch_offset mismatch --corner tt --samples 30 -j $(JOBS_IN) --out build/model/mismatch
	$(PYTHON) -m jialna.yield_sweep --seeds $(SEEDS_IN) --command "make model SEEDS=$(SEEDS_IN)"

# From the last whole sign-off run (make signoff) and the last sweep.
datasheet:
	$(PYTHON) -m jialna.datasheet

clean:
	rm -rf build
	$(MAKE) -C logic clean
