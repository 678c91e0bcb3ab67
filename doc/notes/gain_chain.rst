==========================
Gain stage and test buffer
==========================

Figures in this note are simulated on the schematic with the block's own
bench unless the text says extracted or names a run. Those of a former design were
read before its fix; those of the present design that name no run were
read before the core was drawn and are not rerun for this note. The
datasheet holds the present figures of every row, from the latest sign-off
run.

1. Design
=========

The gain stage is a cascoded common-source NMOS amplifier with a res_high_po
load. Its input is AC-coupled through a 1 pF MIM capacitor. ``iref`` is
copied ten times by a PMOS mirror into a diode of one amplifier finger
(4.2 um at 0.18 um, 200 uA), which biases the gate through a 21 kohm
res_high_po resistor. The amplifier is ten copies of that finger, so its
current (2 mA) follows ``iref``. The cascode has its gate on vdd and keeps the
Miller part of the input capacitance small.

The test buffer is an NMOS source follower (nfet_01v8_lvt) that is DC-coupled
to the gain stage output. Its sink is a 250:1 mirror of ``iref`` with a
0.5 um channel. The low-threshold follower lifts the output by about 0.2 V,
which keeps the sink saturated at 1.62 V. The buffer drives the testbench's
10 pF coupling capacitor into 50 ohm.

The ports are listed below.

==========  ==========  ==========================================================
Cell        Port        Function
==========  ==========  ==========================================================
gain_stage  in          RF input, AC-coupled (CG drain of the input stage)
gain_stage  out         RF output, DC level about 1.3 V at tt
gain_stage  iref        20 uA bias current in, from bias_dac ``i_gain``
buffer      in          RF input, DC-coupled to gain_stage ``out``
buffer      out         50 ohm test output, DC level about 0.56 V at tt
buffer      iref        20 uA bias current in, from bias_dac ``i_buf``
both        vdd, vss    supply
==========  ==========  ==========================================================

2. Design notes
===============

2.1 Follower loss
-----------------

A regular-threshold follower at 3.7 mA with a 0.15 um sink lost 5.1 dB into
50 ohm, because body effect and the sink's drain conductance add to the load.
The follower was changed to nfet_01v8_lvt and the sink to 0.5 um at 5 mA,
which brought the loss to about 4 dB at 1.6 GHz. The remaining gap to 3.5 dB
is body effect, which a p-substrate follower cannot avoid.

2.2 Input capacitance
---------------------

Without a cascode the amplifier showed 100 fF at its input, mostly Miller
capacitance. A cascode with its gate on vdd and a 100-finger amplifier bring
it to 79.5 fF including the wire load estimate. The stage then runs at 1.8 mA
rather than 2.5 mA, and the load was raised to 270 ohm to keep about 0.5 V of
drop.

2.3 Bandwidth at ss_hot
-----------------------

With a 300 um follower the gain stage output carried too much capacitance and
the chain lost gain at 2.4 GHz at ss_hot (-0.2 dB). A 200 um follower restores
+0.3 dB there at the cost of 0.3 dB of buffer loss at tt.

2.4 Bias ratio across corners
-----------------------------

The one-finger diode and the 100-finger amplifier share a finger width, but
the kit's models scale the corner shift of the threshold with the total width
and area of an instance. The 0.42 um diode therefore moves about three times
as far as the 42 um amplifier, and the ratio falls from 98 at tt to 68 at
ff_cold. The stage current moves from 1.39 to 2.05 mA over the corners and the
gain stage keeps at least 7.1 dB at 1.6 GHz. Repeated single-finger instances
of the amplifier would make the ratio exact and are left open.

2.5 Comments on capacitor lines
-------------------------------

ngspice reads a ``*`` after the value of a capacitor as a parameter and stops.
The wire load estimate comment is therefore placed on the line above each
capacitor.

2.6 Gain lost to the bias diode's mismatch
------------------------------------------

The first stage was biased from one 0.42 um finger at 20 uA, copied a
hundred times. In a run of other seeds at ss_hot one seed kept 0.6 dB of
gain, because the diode's V_GS rose by 160 mV, the amplifier's current
pulled its DC-coupled output to 0.57 V and the buffer's sink left
saturation. The amplifier is now ten 4.2 um fingers at 0.18 um, copied from
one finger of its own size fed with 200 uA by a 1:10 PMOS mirror of
``iref``. The sigma of the amplifier's current against ten times the
diode's is 3.8% over 30 seeds at tt (``signoff sim signoff/jialna.toml
mismatch --corner tt``, figure gain_bias_pct), and the whole amplifier's
gain over eight seeds at ss_cold and ss_hot is held by the row
gain_mismatch_slow.
