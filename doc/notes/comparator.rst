==========================
Comparator and its noise
==========================

Figures in this note are simulated on the schematic with the block's own
bench unless the text says extracted or names a run. Those of a former design were
read before its fix; those of the present design that name no run were
read before the core was drawn and are not rerun for this note. The
datasheet holds the present figures of every row, from the latest sign-off
run.

1. Design
=========

The comparator decides, once a bit, whether the test step on ``vrep`` is
larger than the step on ``vref``. It is a three-stage preamplifier
(circuit/preamp.spice) followed by the StrongARM latch of
circuit/strongarm.spice.

Each stage is an NMOS low-threshold pair with res_high_po loads. While
``sample`` is high every gate is tied to its own drain, so the stage stores
its offset and its input's idle level on the capacitors in front of it. The
inputs reach stage 1 through 36 MIM units of 1.8 pF on each side (65 pF),
stage 1 reaches stage 2 through 9 pF and stage 2 reaches stage 3 through
1.8 pF. Once ``sample`` falls, only the test steps reach the pairs. Every
stage's offset is then stored by the capacitors behind it, and only stage 3's
offset and the latch's are left, divided by a gain of about 2000.

The input capacitors are sized between two limits. Their sampled noise sets
most of the comparator's noise, and through the 50 ohm sources their charge
must follow a change of the replica's idle level between bits within one
sample. Most of
the 2.7 to 5.0 mA that the preamplifier draws goes to stage 1, whose pair
runs in weak inversion and presents about 35 ohm when diode-connected. The
storage switches are under 10 ohm.

The tail currents follow (vdd - V_GS)/R from an LVT diode and res_high_po,
and the loads are res_high_po too, so every drain sits 0.03 to 0.14 V above
the diode's V_GS (0.62 to 0.67 V) at every corner. The drains stay low enough
for NMOS storage switches at 1.62 V and -40 C. Each switch sits in an isolated
p-well tied to its drain, because with its body at vss it is too weak at
0.7 V and ss_cold.

A differential RC filter (2 x 6.9 k, 1 pF, 14 ns at tt) between stage 3 and
the latch sets the noise bandwidth outside every storage loop. It is shorted
while storing, so no decision is carried into the next. The preamplifier
outputs rest at 0.72 to 0.80 V, where the latch's LVT pair conducts at
ss_cold and 1.62 V.

The switches close on ``store``, which is ``sample`` or the first 70 to
135 ns after ``en`` rises. The loads hang from a PMOS header and the drains
are clamped to vss while ``en`` is low, so every gate starts from 0 V and
its switch closes from below. ``store`` falls at a current set by a mirror
of the reference, in 6 to 12 ns, so the storage loops take up the switches'
channel charge.

The cell has the ports below.

==========  ==========================================================
Port        Function
==========  ==========================================================
inp, inn    ``vrep`` and ``vref``, AC-coupled
sample      storage phase, high for 50 ns once a bit
outp, outn  to the latch, high ``outp`` when the ``inp`` step is larger
en          enable, current flows only while high
vdd, vss    supply
==========  ==========================================================

2. Noise estimate
=================

Transient devices are silent, so the decision noise is an estimate from
.noise at the corner's own temperature, integrated from 1 MHz (offset
storage removes slower noise) to 10 GHz. It has two parts, added as powers.

- The amplifying phase. A copy of the preamplifier with each gate held at
  its drain through 1 Gohm gives the output noise, which is referred to the
  input by the gain reached at the strobe.
- The stored error. A second copy with the switches closed gives the noise
  of the voltage across the input capacitors, times (1 + 1/A1), plus the
  stage 2 gate voltage divided by A1, where A1 is the stage 1 gain. This is
  the kT/C noise of the storage, with the pair's excess noise in it.

The 50 ohm sources are part of the estimate. At ff_hot they give 12.4 uV of
the 18.1 uV, and the stage 1 pair gives most of the rest. The latch, after a
gain of more than 800 at the strobe, and the stage 3 capacitors, after the
gain of the first two stages, are left out.

3. Design notes
===============

3.1 Start from vdd
------------------

With the switches closed while ``en`` was low, every gate started at vdd,
where an NMOS switch cannot pull it down at ss_cold. 370 ns after ``en`` the
stage 1 gates still sat at 1.10 V against drains at 0.92 V. The loads now
hang from a header and the drains are clamped low while ``en`` is low, so
every node starts from 0 V, and the switches stay closed for 70 to 135 ns
after ``en`` rises so that the 65 pF capacitors charge before the first
sample.

3.2 Off current through the switch wells
----------------------------------------

With gate clamps in place of drain clamps, the disabled preamplifier drew
1.08 mA at tt. Each switch's p-well sits on its drain, which the load pulled
to vdd, and the well diode conducted into the clamped gate. The header and
drain clamps of 4.1 remove that path, and the disabled current is now 0.02 to
346 nA.

3.3 Bandwidth limit inside a storage loop
-----------------------------------------

A 5.5 pF load on the stage 2 drains, meant to limit the noise bandwidth,
slowed that stage's recovery from overdrive within the 50 ns sample. After
the 20 mV idle change about 75 uV was left in the stored level at ss_hot and
the decisions failed. The noise bandwidth is now set by the output filter,
behind a resistor and outside every storage loop.

3.4 Two stages and the latch offset
-----------------------------------

With two stages, 8 mismatch samples at tt left up to 22 uV of stored offset,
and the latch's own offset (-8.3 to 5.3 mV over the same samples) was
divided by a gain of only 160. Three of the eight samples decided wrongly.
A third stage stores stage 2's offset and raises the gain to about 2000.

3.5 Charge injection with unequal inputs
----------------------------------------

With a fast ``store`` edge, the switches' channel charge split by the
capacitance of the two input nodes. 3 pF on ``vrep`` against 0.1 pF on
``vref`` left about 0.2 mV in the stored level at tt and the +0.5 LSB
decision failed. ``store`` now falls in 6 to 12 ns at a current set by a
mirror of the reference. The stored offset is then at most 1.8 uV with
3 pF against 0.1 pF at tt, ss_hot and ff_cold, and at most 7.1 uV with
10 pF against 0.1 pF at every corner. The bench keeps unequal node
capacitances for that reason.

3.6 A replica step from two copies
----------------------------------

The bench first took the replica's step for one code from two copies of
the replica, each with its own reference, DAC and main stage, one held at
code 16 and one at code 17. One LSB was the change of the replica's step
less R_ref's step from one copy to the other. Under mismatch each copy
carries its own difference between those two steps, which spread from
-525 to +181 uV over the samples against -175 uV without mismatch, so
the LSB read the difference of two independent draws: over
``signoff sim model/yield.toml comparator --corner tt --samples 30`` it
spanned 20.5 to 399.6 uV against 73.5 uV without mismatch. In sample 25
the two offsets left 12.5 uV, so the +0.5 LSB drive of 6.2 uV lay within
the comparator's stored offset and that decision failed. The DAC was not
the cause. In the macro one replica runs every trial, and its offset moves
the code at which the search ends, not the step between two codes.

The bench now runs one replica through two trials in the logic's order
(track, hold, sample, test), the first at code 16 and the second at code
17, and reads each step from the end of the sample to the strobe. On the
same 30 samples the LSB spans 68.2 to 83.9 uV (mean 75.9 uV, sigma 3.0 uV
or 4.0%, the DAC's and the replica's mismatch together), sample 25 gives
77.5 uV, and every decision is right. Without mismatch the LSB is 55.4 to
96.4 uV over the five corners against 54.5 to 86.3 uV from the two
copies, since each step now starts from the level that the trial before
it left, as in the macro.

4. Open points
==============

- The calibration logic as it stands strobes 25 ns after the test current
  starts, not 50 ns. With that timing the decisions are still correct at
  every corner, but the signal at the strobe is smaller and the noise
  estimate reaches 21.9 uV (0.36 LSB) at ss_hot and 19.7 uV at ff_hot.
- The storage switches need isolated p-wells in the layout.
- The preamplifier draws 2.7 to 5.0 mA while calibrating.
