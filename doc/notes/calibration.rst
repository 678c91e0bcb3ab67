=====================
Calibration loop
=====================

Figures in this note are simulated on the schematic with the block's own
bench unless the text says extracted or names a run. Those of a former design were
read before its fix; those of the present design that name no run were
read before the core was drawn and are not rerun for this note. The
datasheet holds the present figures of every row, from the latest sign-off
run.

1 Design
========

The input match is trimmed at start-up by a successive-approximation search
over the 5-bit bias code. jialna_cal (logic/jialna_cal.sv) steps the code,
MSB first, and for every bit has the comparator judge which of two voltage
steps is larger: the replica node step (vrep) or the reference resistor step
(vref), both caused by the same switched test current. cmp is 1 when the vrep
step is larger, that is when the replica conductance is too small, and the
bit is then kept.

The replica's booster gate is tied to its bias by the track switch while
each trial code settles, and held on its coupling capacitor from before the
offset is stored until the decision, so the test step sees the full boost
(doc/notes/input_stage.rst).

The comparator is a three-stage offset-storing preamplifier
(circuit/preamp.spice) followed by a StrongARM latch
(circuit/strongarm.spice), described in doc/notes/comparator.rst. While
sample is high every stage stores its offset and its input's idle level, so
only the two steps reach the latch, after a gain of about 2000. The latch
drives a NAND set-reset latch, so cmp holds its decision while strobe is
low.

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
track      out        0           replica booster gate tied to its bias
sample     out        0           offset storage phase, falling-edge register
test       out        0           test current on
strobe     out        0           latch evaluates while high
done       out        0           code final and amplifier settled
=========  =========  ==========  ==============================================

The analog cells have the ports below.

=========  =========================================  ==========================
Cell       Ports                                      Supply current
=========  =========================================  ==========================
preamp     inp inn sample outp outn en vdd vss        2.7 to 5.0 mA with en
                                                      high, under 1 uA with en
                                                      low
strongarm  inp inn strobe out vdd vss                 dynamic only
=========  =========================================  ==========================

The supply currents are from the comparator bench on the schematic at the
five corners, in ``signoff run signoff/jialna.toml`` of 2026-12-25.

3 Sequence
==========

A rising edge of en, after a two-stage synchroniser, starts the search. The
table gives the cycles that follow, at 50 ns a cycle.

=====================================  ======  ===============================
Step                                   Cycles  Outputs
=====================================  ======  ===============================
start                                  4       code 10000, rep_en and track
                                               high
trial, for each of five bits           1       bit set in code, track high
hold                                   1       track low, sample rises in the
                                               middle of the cycle
sample                                 1       sample falls in the middle of
                                               the cycle
test                                   1       test high
decide                                 1       strobe high, test high
final                                  4       final code, rep_en low
done                                   \-      done high
=====================================  ======  ===============================

track falls half a cycle before sample rises, sample falls half a cycle
before the test current starts, and the steps settle for a whole cycle
before the strobe. On the edge that ends the decide cycle, cmp is
registered into the bit under test, strobe and test fall, and the next trial
code is applied with track high. done rises 35 to 36 cycles after en,
depending on the phase of en against clk.

With en low after done, code and done are held, and a new rising edge starts
again from 10000. A falling en during the search aborts it, with code at
10000 and every other output low.

The code found at start-up is held. The datasheet's figures hold at the
supply and temperature at which the calibration ran. After the supply or
the temperature moves, the calibration must be run again by taking en low
and then high, because a code found at one end of the supply range fails
the NF and Re(Zin) limits at the other.

After power-up, en must rise at least 3 us after vdd and iref reach their
final values. The bias DAC's reference node cgate carries the gates of the
diode xm_cdiode and of every coded and base source, all at l = 8 um, and
only the icode copy xm_ccopy pulls it down from vdd. The coded currents
therefore come up well after icode does, and an earlier en lets the first
trials judge a replica with no sink current. At ss_cold the search then
lands on a wrong code.

The table below gives the search at ss_cold after vdd and iref ramp from
zero in 1 us, with rst_n released 0.5 us after the ramp and en at the wait
given. It comes from ``signoff sim signoff/jialna.toml startup_ramp
--corner ss_cold --at en_wait=0.8u,1u,1.2u,1.5u,2u`` and, for 3 us, from
the same command without ``--at``, which runs the row's own wait, both of
2026-12-25 on the extracted core. The reference is the same die calibrated
twice on a settled supply, whose second search ends on 01101 (13). The
documented 3 us is two and a half times 1.2 us, the least wait that lands
on that code. The row power_up_code keeps the 3 us case within one code.

==========  ===============  ==========  ==========
Wait (us)   i_cg at en (V)   Code        Off by
==========  ===============  ==========  ==========
0.8         0.04             10000 (16)  3
1.0         0.04             01110 (14)  1
1.2         0.35             01101 (13)  0
1.5         0.96             01101 (13)  0
2.0         0.978            01101 (13)  0
3.0         0.978            01101 (13)  0
==========  ===============  ==========  ==========

i_cg settles at 0.978 V. At tt and ff_cold an en 0.6 us after the ramp
still landed on the settled code, with i_cg at 0.43 and 0.49 V at the edge
(``signoff sim signoff/jialna.toml startup_ramp --corner tt,ff_cold
--at en_wait=0.6u`` of 2026-12-25, extracted core).

The first search on the settled supply ends on 01100 (12), the code of the
startup bench, and not on 01101. Every other bench starts from the
operating point, which leaves the idle replica's floating nodes where no
powered die has them. A second search of the same die and the search after
power-up both end on 01101. This stands in signoff/pending.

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
   xcal clk rst_n en cmp code4 code3 code2 code1 code0 rep_en track sample
   + test strobe done vdd vss jialna_cal

Any deck that contains the comparator must set ``.option reltol=1e-4``
(section 5.5).

5 Design notes
==============

5.1 Test step during sampling
-----------------------------

With sample falling on the same clock edge as test rising, part of both steps
arrived while the storage switches were still closing and was stored with the
offset. The vrep and vref sources settle at different rates, so the loss
differed by about 1% of the 8.6 mV step, and a -0.5 LSB difference was
decided as positive. sample is now registered on the falling clock edge, so
the switches are open half a cycle before the test current starts.

5.2 Latch memory
----------------

With the latch nodes driving the NAND set-reset latch directly, three
decisions of -0.5, +0.5 and -0.5 LSB all came out 1. A NAND input loads its
node with a gate capacitance that depends on the stored state. Two inverters
now sit between each latch node and its NAND input.

5.3 Track switch too slow at ss_cold
------------------------------------

With a minimum-size track switch the search ended three codes low at
ss_cold, 3.7% under its target. vbn sits near 0.8 V there, where neither
half of the transmission gate conducts well, and the booster's gate with its
2 pF did not settle within the trial cycle after a code step, so the held
bias was left from the previous code. The input_stage bench could not show
it, since it starts from an operating point. The switch is now 4 um NMOS
and 8 um PMOS. With it the search ended within 0.5% of its target at
ss_cold on the schematic core, read with the startup bench's former 10 mV
tone. On the extracted core, read with the 1 mV tone, it ends 3.19% under
its target at ss_cold (startup bench, ``signoff run signoff/jialna.toml``
of 2026-12-25), which signoff/pending lists as row rin_centring.

5.4 Strobe 25 ns after the test current
---------------------------------------

With four cycles a bit, the track phase left the test current only 25 ns
before the strobe. At ss_hot the preamplifier's stages reached about 45% of
the step by then, and the noise estimate rose to 0.36 LSB. A fifth cycle a
bit restores a whole cycle of settling, and the start phase was cut from six
to four cycles, so done still rises at about 1.8 us.

5.5 Solver tolerance
--------------------

The latch resolves about 1 mV, which is below the default reltol on nodes
near 1.8 V. The decisions then changed with the maximum time step. With
reltol=1e-4 the decisions are the
same from 20 ps to 1 ns steps, so every deck that contains the comparator
sets it.

6 Open points
=============

The following have not been run or are not yet covered:

- The latch's own noise, divided by the preamplifier gain of about 2000, is
  left out of cmp_noise_lsb.
- The centring at ss_cold, at the slow corners' mismatch seeds and at the
  crossings of fast transistors with high resistors and capacitors misses
  the centring row's 3% (signoff/pending: rin_centring,
  rin_calibration_slow, crossing_rin_centring).
- The DAC's unit currents under mismatch: the model's yield sweep draws
  none of them (doc/notes/model.rst, section 5.3), and no bench measures
  the steps at the carries into bits 3 and 4. The Verilator and reset
  benches and the OpenROAD flow of jialna_cal are in doc/notes/logic.rst
  and doc/notes/flow.rst.
- The trimmed Re(Zin) follows R_ref, a res_high_po resistor on the die, so
  across process the calibration widens the corners' spread of Re(Zin)
  while it narrows the spread about each corner's own target (rows
  rin_centring and rin_sigma; the figures are in the datasheet, section 1).
  The constant-gm bias already makes the untrimmed value follow the sheet
  in part. A reference that does not follow the sheet, such as a resistor
  off the die, would remove the process part too; it is not built.
