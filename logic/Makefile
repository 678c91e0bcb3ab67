# ------------------------------------------------------------------
# Makefile  Calibration logic build and testbench
# ------------------------------------------------------------------

IVERILOG ?= iverilog
VVP      ?= vvp
BUILD    := build
SOURCES  := jialna_cal.sv
BENCH    := ../bench/logic/jialna_cal_tb.sv

all: $(BUILD)/jialna_cal_cosim.vvp

# d_cosim model, loaded by ivlng from the deck's sim_args
$(BUILD)/jialna_cal_cosim.vvp: $(SOURCES) jialna_cal_cosim.sv | $(BUILD)
	$(IVERILOG) -g2012 -s jialna_cal_cosim -o $@ $(SOURCES) jialna_cal_cosim.sv

$(BUILD)/jialna_cal_tb.vvp: $(SOURCES) $(BENCH) | $(BUILD)
	$(IVERILOG) -g2012 -s jialna_cal_tb -o $@ $(SOURCES) $(BENCH)

test: $(BUILD)/jialna_cal_tb.vvp
	$(VVP) -n $<

# figure for the sign-off bench
figures: $(BUILD)/jialna_cal_tb.vvp
	$(VVP) -n $< | sed -n 's/^failures = /icarus_failures = /p'

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)

.PHONY: all test figures clean
