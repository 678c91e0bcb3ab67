# ------------------------------------------------------------------
# config.mk  ORFS design configuration of jialna_cal
# ------------------------------------------------------------------
JIALNA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
SKY130_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------
# Design
# ------------------------------------------------------------------
export DESIGN_NAME            = jialna_cal
export DESIGN_NICKNAME        = jialna_cal
export PLATFORM               = sky130hd

export VERILOG_FILES          = $(JIALNA_ROOT)/logic/jialna_cal.sv
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(JIALNA_ROOT)/flow/jialna_cal.sdc
export ABC_CLOCK_PERIOD_IN_PS = 50000

# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES         = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------
export CORE_UTILIZATION       = 30
export CORE_ASPECT_RATIO      = 1.0
export PLACE_DENSITY          = 0.60

# ------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------
export PRE_DETAIL_PLACE_TCL   = $(JIALNA_ROOT)/flow/tie_padding.tcl
export PRE_CTS_TCL            = $(JIALNA_ROOT)/flow/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL   = $(JIALNA_ROOT)/flow/tie_padding.tcl

# ------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------
export HOLD_SLACK_MARGIN      = 0.10

# The SDC is read again once the tree is built, so the port delays
# count from the registers' mean clock arrival. SDC_FILE is gone by
# then, so the hook takes the path under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(JIALNA_ROOT)/flow/post_cts.tcl
export JIALNA_CAL_SDC         = $(SDC_FILE)

# ------------------------------------------------------------------
# Routing and reports
# ------------------------------------------------------------------
export OR_SEED                = 1
export POST_FINAL_REPORT_TCL  = $(JIALNA_ROOT)/flow/final_report.tcl
