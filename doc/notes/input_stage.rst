=====================================
Input stage and active inductor notes
=====================================

1 Design
========

The input node is the source of a common-gate (CG) device whose gate is driven
in antiphase by a common-source booster, so the input conductance is about
(1+A)·gm_cg. A DAC-mirrored sink sets the CG current. The active inductor is a
cascoded common-source transconductor and a source follower, with a PMOS load
on the gyrator node, and it reaches the input node through a 4.1 pF MIM
capacitor. The gm replica is a quarter-scale copy of the stage with switched
test currents into the replica node and into a 203 ohm reference.

The figures below were simulated at tt, 1.8 V and 27 C with
``signoff sim CONFIG active_inductor --corner tt`` and
``signoff sim CONFIG input_stage --corner tt`` on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - active inductor L at 1.6 GHz, port capacitance removed
     - 77.6 nH
   * - active inductor loss at 1.6 GHz
     - 0.41 mS
   * - active inductor port capacitance
     - 127 fF
   * - active inductor self-resonance
     - 1.60 GHz
   * - active inductor noise share at 0.8 GHz
     - 0.30
   * - Re Y at the input, codes 0, 16 and 31
     - 14.6, 20.0 and 23.2 mS
   * - code for 1/50.7 ohm
     - 15
   * - replica against main stage, codes 0, 16 and 31
     - -3.6, -4.1 and -10.9 %
   * - booster current at 1.62, 1.8 and 1.98 V
     - 1.86, 3.27 and 4.77 mA

2 Design failures
=================

2.1 Active inductor shunt loss
------------------------------

With a 0.15 um cascode the inductor showed 1.2 mS of shunt loss at 1.6 GHz,
more than twice the 0.5 mS allowed. The follower's own gm accounts for only
0.35 mS of it. Lengthening the cascode to 0.5 um adds phase lag at its source,
which cancels most of the remaining loss and brings it to 0.41 mS. The
cancellation depends on that pole, so the loss must be checked at every corner.

2.2 Active inductor mirror noise
--------------------------------

The first cut added 0.53 to the noise factor at 0.8 GHz. Most of it came from
the bias diode and the PMOS diode feed, whose noise reaches the gyrator node
multiplied by the mirror ratios. MIM filters on both mirror gates, with poles
near 30 and 100 MHz, brought the share to 0.30.

2.3 Compressed code range
-------------------------

A CG of 16 um at 0.8 mA works in strong inversion, and its gm rose only 35%
over the code range. Its rising V_GS lowered the booster current at the same
time, so the input conductance moved only from 19.2 to 22.0 mS and fell again
above code 24. The CG was widened to 24 um and run at 0.49 mA in moderate
inversion, and the booster was narrowed to 88 um, which gives 14.6 to 23.2 mS
with 1/50.7 ohm at code 15.

2.4 Wire load comments
----------------------

ngspice rejects a trailing ``*`` comment on an instance line. The
``* wire load estimate`` mark is therefore placed on the line above each
estimated capacitor.

3 Open points
=============

The booster current is set by (vdd - V_GS,CG - V_GS,b)/R_L, so it follows the
supply. At 1.62 V the input conductance at code 31 is 19.4 mS, below the
1/50.7 ohm target, and the replica error at mid code grows to -18.8%.

The self-resonance of the active inductor is 1.6 GHz. A 7 GHz self-resonance
with 50 nH needs less than 10 fF on the gyrator node, while the transconductor
alone adds about 60 fF for 10 mS.

The CG current at mid code is 0.49 mA and the booster current is 3.3 mA, in
place of 0.85 mA and 2.0 mA. The Tian loop gain of the boost loop has not been
simulated.
