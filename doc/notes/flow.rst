==========================================
Calibration logic, OpenROAD flow
==========================================

1. Design
=========

The calibration logic (logic/jialna_cal.sv) is taken from SystemVerilog to
a routed layout on sky130_fd_sc_hd by the stock OpenROAD-flow-scripts of the
sky130hd platform. One command runs it and prints the figures::

    python3 flow/run.py

The flow reads the SystemVerilog through its own slang front end
(SYNTH_HDL_FRONTEND = slang), so no Verilog copy is written. The work goes
into $SIGNOFF_DIR/orfs when signoff runs the script, and into build/flow/
otherwise, and the folder is emptied first. Nothing is written under the
flow's installation. OpenROAD runs on two threads (NUM_CORES = 2), and
detailed routing has the fixed seed OR_SEED = 1. No other step draws a
random number, and two runs gave the same databases at every stage.

The design configuration is flow/config.mk, the constraints are
flow/jialna_cal.sdc, and three hooks are sourced by the flow:
flow/post_cts.tcl, flow/final_report.tcl and flow/tie_padding.tcl.

2. Settings
===========

The settings of the flow are listed below.

.. list-table:: Flow settings
   :header-rows: 1

   * - Setting
     - Value
   * - Clock
     - clk, 50 ns (20 MHz), uncertainty 0.20 ns for setup and 0.05 ns for hold
   * - Slow corner
     - sky130_fd_sc_hd__ss_100C_1v60, for setup
   * - Fast corner
     - sky130_fd_sc_hd__ff_n40C_1v95, for hold
   * - Derate
     - early 0.95, late 1.05, on cell and net delays (set_timing_derate in the SDC)
   * - Outputs
     - output delay 40 ns max and 0 ns min, load 10 fF, sample against the falling edge
   * - cmp, rst_n
     - input delay 20 ns max and 1 ns min
   * - en
     - input delay 0 ns, set_max_delay 10 ns, no hold check
   * - Input drive
     - sky130_fd_sc_hd__buf_2 on clk, rst_n, en and cmp
   * - Floorplan
     - core utilisation 30%, aspect ratio 1, placement density 0.60, pins on met2 and met3
   * - Timing repair
     - HOLD_SLACK_MARGIN 0.10 ns, repair after the clock tree by the post-CTS hook
   * - Synthesis
     - ABC_CLOCK_PERIOD_IN_PS 50000

The outputs step the analog sequence (track, sample, test, strobe and the
trial code), whose phases are half a cycle apart. Each output must
therefore settle within 10 ns of the edge that launches it, which is the
40 ns output delay. sample is launched by the falling edge and is
constrained against it. The comparator is strobed at one rising edge and
read at the next, and its latch resolves within 20 ns. The reset is
released on clk by the chip's reset synchroniser. Neither cmp nor rst_n
changes within 1 ns of the edge. en is asynchronous and meets a two-stage
synchroniser, so only its wire to the first stage is bounded. Its zero
input delay only gives the port a clock, and the flow's check_setup
reports no unconstrained port or endpoint.

The flow derives ABC's clock period from the SDC's -period value, which it
takes as picoseconds. The SDC is in nanoseconds, so the period is given
explicitly.

3. Timing after the clock tree
==============================

The port delays count from the mean clock arrival at the registers once
the tree is built. The SDC sources the sign-off tool's helper
(/opt/signoff/sdc.tcl), whose at_mean_arrival gives the ideal clock before
the tree and a reference pin on the register nearest the mean arrival
after it. The flow's own repair after the tree is therefore skipped
(SKIP_CTS_REPAIR_TIMING = 1). The post-CTS hook sets ::clock_tree_built,
reads the SDC again, estimates the parasitics again, repairs timing and
legalises the placement.

Each session that legalises the placement (detailed placement, clock tree,
global route) pads sky130_fd_sc_hd__conb_1 by one site on either side,
because a tie cell beside some cells breaks the kit's npc.2 rule. The
present netlist holds no tie cell.

4. Failures
===========

No run of the flow failed. The failures met while its figures were read
are listed below.

.. list-table:: Failures met
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - ``report_worst_slack -corner`` stops with STA-0562
     - this OpenSTA names corners as scenes, and report_worst_slack takes no corner
     - report_checks with -scenes in the final-report hook
   * - A power total garbled to "nan" was read as a figure in a trial of the reader
     - the pattern took any word in the total's column
     - the total must be a number, else the run fails
