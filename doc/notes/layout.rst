=====================
Drawn core, lna_core
=====================

1. Design
=========

lna_core is drawn with gdstk by ``make layout`` (layout/lna_core.py), which
places the three blocks left to right, joins them and labels the core's
ports. Each block has its own placement script, and every device is drawn by
the small set of shapes in layout/devices.py (multi-finger transistors with a
strapped gate bar, taps, res_high_po legs with slot-contact heads, MIM units,
via stacks). The GDS stays under build/layout/. The picture below is written
by the same command.

.. image:: ../figures/lna_core_layout.png

The blocks share one convention, so that the level above only joins them.

.. list-table:: Block edges
   :header-rows: 1

   * - Net
     - Where
   * - vss
     - met3 rail, 2 um, along the bottom edge of every block, one rail under the core
   * - vdd
     - met3 rail, 2 um, along the top edge; lower blocks are strapped up to the core's top rail
   * - RF
     - met3 at the left and right edges, 2 um wide or more
   * - bias
     - met2 stubs at the bottom edge, run 3 um below the core and labelled there

The RF joins run through the 6 um gaps between the blocks. ``rf_in`` is the
met3 band that joins the inductor's port to the input stage's input, and
``cg_out`` is a met3 band from the input stage's output to the gain stage's
input in the second gap. All three RF pins are met3, the plates of the
stacked coupling capacitors that face the substrate.

2. Blocks
=========

The active inductor, its layout and the schematic changes that the drawing
needed are in the active inductor's note, section 2. The input stage's are in
the input stage's note, section 6.

The gain stage is 82 x 29.2 um. Its 1 pF coupling capacitor sits at the
left, two MIMs stacked with the gate on the shared met4 plate and the
input on the met3 and met5 plates. The i_gain receiver and its copy share one
diffusion and a source strip, and the bias diode is one amplifier finger
beside the ten-finger amplifier. The cascode is drawn above the amplifier,
and the 1:10 PMOS mirror is one 22-finger row under the vdd rail whose two
middle fingers are the diode. The load is four 2 um legs between two dummy
legs on vss, which LVS drops as shorted dummies.

3. Verification
===============

``signoff run signoff/lna_core.toml`` runs the kit's KLayout deck (one
thread) and Magic's full rules, Magic's extraction and netgen's match against
circuit/lna_core.spice with the three block schematics, and the core bench.
The core bench drives the extracted core from 50 ohm through the bench's
coupling capacitor and the 300 fF pad, biases it from the schematic DAC at
code 10000 and gm_bias, and loads it with the schematic buffer into 50 ohm.
In signoff/jialna.toml the core is the listed cell with its layout, so every
bench of the whole amplifier (startup, sparam, iip3) simulates the extracted
core, while the block benches read the schematics of the three blocks.

A planted fault (tests/faults/mirror_diode_strip.patch) moves the gain
stage's mirror diode jumper one strip, onto a source strip, and LVS catches it.

The block benches (active_inductor, input_stage, gain_chain, comparator)
still simulate the three schematics. The input stage's bench carries the
drawn wiring that moves Re(Yin) at 1.6 GHz as a few capacitors taken from
the extraction (the input stage's note, section 5.6). The replica bench
(bench/replica.sp) repeats the replica error of the input stage's bench
on the extracted core and prints it without a row.

4. Design failures
==================

4.1 Coupling capacitors' bottom plates
--------------------------------------

The first drawing put each coupling capacitor's met3 bottom plate on the
high-impedance side: 99 fF from the inductor's x to vss, 30 fF from the
booster gate and 14 fF from the gain stage's gate. The inductor's
self-resonance fell from 3.3 to 1.7 GHz at tt, and on the extracted core
the input resonance was 0.78 GHz at ss_hot and the noise figure 6.54 dB,
against the row's 0.8 GHz and the limit's 6.5 dB. Each of the three
capacitors is now two MIMs stacked (cap_mim_m3_1 under cap_mim_m3_2) with
the sensitive node on the shared met4 plate, which sees no substrate, and
the inductor's capacitor is cut to 3.7 pF. A run on the extracted
netlist with every wiring capacitor of the core removed gave 6.07 dB at
ss_hot; the wiring at the input, at the CG's drain and inside the input
stage each cost 0.1 to 0.2 dB of it.

4.2 Coupling from the CG's source to its drain
----------------------------------------------

The CG's drain strips ran in metal1 beside its source strips over the
whole 6 um finger, 9.2 fF from in to out. That part lowers Re(Yin) by 2.5
to 3.1% at ss_hot and 1.1 to 1.6% at ff_hot, a spread that the DC replica
cannot follow. The drain strips are now metal1 only where they meet the
out track, li carrying the current along the finger, and the in and out
tracks have the booster drain's track between them: 4.9 fF.

4.3 Multi-finger lines and the kit's corners
--------------------------------------------

On the extracted core the replica error against Re(Yin) spread from -3.5%
(ff_cold) to +5.7% (ss_cold), while the block bench gave -1.5 to +1.4%,
and the trimmed Re(Zin) missed the centring row at ff_hot (-3.1%). The
extraction writes one device a finger, while the schematics wrote
``w=121 nf=22``. The kit's models scale the corner shift of the threshold
by the instance's width (the factor 0.017*7/w in delvto), so a
multi-finger line takes a wide device's corner. At ss_cold and 1.62 V a
5.5 um nfet_01v8_lvt finger carried 8% less current than one finger of the
22-finger line at the same bias, and 6% more at ff_cold. The devices that
the replica and the booster's bias copy (sink, CG, booster and cascode in
the input stage and the replica, the diodes and the degenerated side of
gm_bias) are now written one line a finger, as drawn. The replica error on
the extracted core then spans -0.9 to +1.9%, and the centring row holds.
The other multi-finger lines (mirrors inside one block, headers) keep
their form, so their corner figures on the schematic differ from the
extracted core's by the same kind of shift.
