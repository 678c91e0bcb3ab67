=====================
Calibration loop
=====================

1 Design
========

The input match is trimmed at start-up by a successive-approximation search
over the 5-bit bias code. jialna_cal (logic/jialna_cal.sv) steps the code,
MSB first, and for every bit has the comparator judge which of two voltage
steps is larger: the replica node step (vrep) or the reference resistor step
(vref), both caused by the same switched test current. cmp is 1 when the vrep
step is larger, that is when the replica conductance is too small, and the
bit is then kept.

The comparator is a preamplifier (circuit/preamp.spice) followed by a
StrongARM latch (circuit/strongarm.spice). vrep and vref sit about 0.7 V
apart, so both are coupled through equal 2 pF MIM capacitors. While sample is
high each input gate of the preamplifier is tied to its own drain, so the
capacitors store the pair's offset against the quiescent node levels. Once
sample is low only the two steps reach the pair. The preamplifier outputs sit
near 1 V at every corner, where the low-threshold pair of the latch conducts
at ss_cold. The latch drives a NAND set-reset latch, so cmp holds its
decision while strobe is low.

In the testbenches the logic runs in Icarus through ngspice d_cosim
(logic/jialna_cal.spice). Every output leaves through a sky130_fd_sc_hd__buf_2
at transistor level.

2 Ports
=======

The logic has the ports below. Every output is registered, and rst_n clears
every register asynchronously.

=========  =========  ==========  ==============================================
Port       Direction  Reset       Function
=========  =========  ==========  ==============================================
clk        in                     20 MHz clock
rst_n      in                     asynchronous reset, active low
en         in                     rising edge starts a calibration
cmp        in                     latch decision, 1 when the vrep step is larger
code[4:0]  out        10000       bias code, trial code during the search
rep_en     out        0           replica and preamplifier enable
sample     out        0           offset storage phase, falling-edge register
test       out        0           test current on
strobe     out        0           latch evaluates while high
done       out        0           code final and amplifier settled
=========  =========  ==========  ==============================================

The analog cells have the ports below.

=========  =========================================  ==========================
Cell       Ports                                      Supply current
=========  =========================================  ==========================
preamp     inp inn sample outp outn en vdd vss        192 uA with en high, under
                                                      1 uA with en low
strongarm  inp inn strobe out vdd vss                 dynamic only
=========  =========================================  ==========================

3 Sequence
==========

A rising edge of en, after a two-stage synchroniser, starts the search. The
table gives the cycles that follow, at 50 ns a cycle.

=====================================  ======  ===============================
Step                                   Cycles  Outputs
=====================================  ======  ===============================
start                                  6       code 10000, rep_en high
trial, for each of five bits           1       bit set in code
sample                                 1       sample high from the middle of
                                               the trial cycle to the middle
                                               of this one
test                                   1       test high
decide                                 1       strobe high, test high
final                                  4       final code, rep_en low
done                                   \-      done high
=====================================  ======  ===============================

On the edge that ends the decide cycle, cmp is registered into the bit under
test, strobe and test fall, and the next trial code is applied. done rises 32
to 33 cycles after en, depending on the phase of en against clk.

With en low after done, code and done are held, and a new rising edge starts
again from 10000. A falling en during the search aborts it, with code at
10000 and every other output low.

4 Using jialna_cal in a deck
============================

A deck must contain the line below and instantiate the subcircuit with the
port order shown. logic/build/jialna_cal_cosim.vvp must have been built first
(``make -C logic``). The subcircuit defines its own d_cosim model, whose
sim_args hold ``$ROOT``. signoff replaces ``$ROOT`` in included files too and
copies the compiled model into the run folder, so the run folder does not
matter. The bridges take vdd from the ``vdd`` parameter that signoff sets, and
the hd buffers are supplied by signoff.

.. code-block:: spice

   .include $ROOT/logic/jialna_cal.spice
   xcal clk rst_n en cmp code4 code3 code2 code1 code0 rep_en sample test
   + strobe done vdd vss jialna_cal

Any deck that contains the comparator must set ``.option reltol=1e-4``
(section 6.3).

5 Results
=========

The figures below are schematic, from ``signoff sim signoff/jialna.toml
comparator --corner tt`` and ``signoff sim signoff/jialna.toml cal_smoke
--corner tt`` (tt, 1.8 V, 27 C). The noise figure is an estimate from
.noise, since transient devices are silent. It adds the preamplifier noise
at the sampled bias, integrated from 1 MHz to 10 GHz, to the kT/C noise of
both sampling capacitors at 85 C. The latch noise is not included.

=======================  ==========  =========================================
Figure                   Value       Bench
=======================  ==========  =========================================
cmp_pos_correct          1           comparator, +0.5 LSB (0.15 mV)
cmp_neg_correct          1           comparator, -0.5 LSB
cmp_decision_ns          0.69        comparator
preamp_gain              9.6         comparator, at 85 C
preamp_ua                192         comparator
preamp_off_na            0.8         comparator
cmp_noise_uv_rms         95          comparator, estimate
cal_time_us              1.61        cal_smoke
code                     21          cal_smoke, target code 21
=======================  ==========  =========================================

cal_smoke runs the logic with the real preamplifier and latch, fed by
behavioural replica and reference steps. It also finds target codes 0, 10 and
31, and finds 21 at ss_cold and ff_hot. The comparator bench decides
correctly at ss_cold, ss_hot, ff_cold and ff_hot, and at tt with 1.62 V and
-40 C. The logic testbench (``make -C logic test``) reports no failures.

6 Design notes
==============

6.1 Test step during sampling
-----------------------------

With sample falling on the same clock edge as test rising, part of both steps
arrived while the storage switches were still closing and was stored with the
offset. The vrep and vref sources settle at different rates, so the loss
differed by about 1% of the 8.6 mV step, and a -0.5 LSB difference was
decided as positive. sample is now registered on the falling clock edge, so
the switches are open half a cycle before the test current starts.

6.2 Latch memory
----------------

With the latch nodes driving the NAND set-reset latch directly, three
decisions of -0.5, +0.5 and -0.5 LSB all came out 1. A NAND input loads its
node with a gate capacitance that depends on the stored state. Two inverters
now sit between each latch node and its NAND input.

6.3 Solver tolerance
--------------------

The latch resolves about 1 mV, which is below the default reltol on nodes
near 1.8 V. The decisions then changed with the maximum time step. With
reltol=1e-4 the decisions are the
same from 20 ps to 1 ns steps, so every deck that contains the comparator
sets it.

7 Open points
=============

The following have not been run or are not yet covered:

- Mismatch. The latch offset is divided by a preamplifier gain of about 10
  only, and no mismatch sample has been run.
- The latch's own noise, divided by the preamplifier gain, is left out of
  cmp_noise_uv_rms.
- The Verilator testbench, the reset test for unknown outputs and the
  OpenROAD flow of jialna_cal.
