# ------------------------------------------------------------------
# Makefile  Calibration logic build and testbenches
# ------------------------------------------------------------------

IVERILOG  ?= iverilog
VVP       ?= vvp
VERILATOR ?= verilator
BUILD     := build
VBUILD    := $(BUILD)/verilator
SOURCES   := jialna_cal.sv
BENCH     := ../bench/logic/jialna_cal_tb.sv
RESET     := ../bench/logic/jialna_cal_reset_tb.sv

# C++ at -O1 on two jobs keeps the build short. Every delay in the
# testbench is non-zero, so no zero-delay scheduling is needed.
VFLAGS    := --binary --timing --no-sched-zero-delay -j 2 \
             -MAKEFLAGS "OPT_FAST=-O1 OPT_SLOW=-O1 OPT_GLOBAL=-O1"

BENCHES   := $(BUILD)/jialna_cal_tb.vvp $(BUILD)/jialna_cal_reset_tb.vvp \
             $(VBUILD)/jialna_cal_tb

all: $(BUILD)/jialna_cal_cosim.vvp

# ------------------------------------------------------------------
# Builds
# ------------------------------------------------------------------
# d_cosim model, loaded by ivlng from the deck's sim_args
$(BUILD)/jialna_cal_cosim.vvp: $(SOURCES) jialna_cal_cosim.sv | $(BUILD)
	$(IVERILOG) -g2012 -s jialna_cal_cosim -o $@ $(SOURCES) jialna_cal_cosim.sv

$(BUILD)/jialna_cal_tb.vvp: $(SOURCES) $(BENCH) | $(BUILD)
	$(IVERILOG) -g2012 -s jialna_cal_tb -o $@ $(SOURCES) $(BENCH)

$(BUILD)/jialna_cal_reset_tb.vvp: $(SOURCES) $(RESET) | $(BUILD)
	$(IVERILOG) -g2012 -s jialna_cal_reset_tb -o $@ $(SOURCES) $(RESET)

# The build log is shown only when the build fails
$(VBUILD)/jialna_cal_tb: $(SOURCES) $(BENCH) | $(BUILD)
	@rm -f $@
	@mkdir -p $(VBUILD)
	@$(VERILATOR) $(VFLAGS) --Mdir $(VBUILD) --top-module jialna_cal_tb -o jialna_cal_tb \
	    $(SOURCES) $(BENCH) > $(VBUILD)/build.log 2>&1 \
	    || { cat $(VBUILD)/build.log >&2; echo "Verilator build of jialna_cal_tb failed" >&2; exit 1; }

# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------
# $(call tally,FIGURE,COMMAND,LOG,LINE,STRICT) runs one testbench and
# prints FIGURE = N from its own LINE = N. A run without exactly one such
# line, or one that exits non-zero with a zero count, is an error. With
# STRICT set, a non-zero count is an error too.
define tally
( $(2) > $(3) 2>&1; status=$$?; \
  value=$$(sed -n 's/^$(4) = \([0-9][0-9]*\)$$/\1/p' $(3)); \
  if [ "$$(printf '%s' "$$value" | grep -c .)" -ne 1 ]; then \
      echo "$(1): $(2) printed no single '$(4) = N' line (exit $$status), log in logic/$(3)" >&2; exit 1; fi; \
  if [ $$status -ne 0 ] && [ $$value -eq 0 ]; then \
      echo "$(1): $(2) exited $$status, log in logic/$(3)" >&2; exit 1; fi; \
  echo "$(1) = $$value"; \
  if [ -n "$(5)" ] && [ $$value -ne 0 ]; then \
      grep -E '^(FAIL|UNKNOWN)' $(3) >&2; exit 1; fi )
endef

define run_all
status=0; \
$(call tally,icarus_failures,$(VVP) -n $(BUILD)/jialna_cal_tb.vvp,$(BUILD)/icarus.log,failures,$(1)) || status=1; \
$(call tally,verilator_failures,$(VBUILD)/jialna_cal_tb,$(BUILD)/verilator.log,failures,$(1)) || status=1; \
$(call tally,reset_unknown_outputs,$(VVP) -n $(BUILD)/jialna_cal_reset_tb.vvp,$(BUILD)/reset.log,reset_unknown_outputs,$(1)) || status=1; \
exit $$status
endef

# every bench must pass
test: $(BENCHES)
	@$(call run_all,strict)

# figures for the sign-off bench
figures: $(BENCHES)
	@$(call run_all,)

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)

.PHONY: all test figures clean
