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
capacitor.

The gm replica is a quarter-scale copy of the stage with switched test
currents into the replica node and into the reference resistor. Three details
make its settled test step track the main stage at 1.6 GHz. The idle current
carries an extra half test current, so the 20% step is centred on the bias.
Each of its four drain resistors is 324 ohm, the real part of the main drain
load at 1.6 GHz, in place of 400 ohm. The bias feed switch is a transmission
gate. R_ref is 201.5 ohm, half an LSB below 4 x 50.7 ohm, which centres the
quantisation of the search on the target.

The figures below were simulated at tt, 1.8 V and 27 C with
``signoff sim signoff/jialna.toml active_inductor --corner tt`` and
``signoff sim signoff/jialna.toml input_stage --corner tt`` on the schematic. The replica
error is taken from the settled test steps, as the comparator sees them, and
its small-signal value at idle is printed beside it.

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
   * - change of Re Y per code at code 16 (``lsb_pct``)
     - 1.26 %
   * - R_ref (``rref_ohm``)
     - 201.5 ohm
   * - replica against main stage, codes 0, 16 and 31 (``rep_error_pct``)
     - -1.8, -1.0 and -2.7 %
   * - boost loop gain at 100 MHz, code 16 (``loop_gain_db``)
     - -2.3 dB
   * - boost loop phase margin, code 16 (``loop_pm_deg``)
     - 135 degrees
   * - booster current at 1.62, 1.8 and 1.98 V
     - 1.86, 3.27 and 4.77 mA
   * - booster current change from 1.62 to 1.98 V (``ib_supply_pct``)
     - 89 %

The boost loop is probed with a Tian probe between the booster drain and the CG
gate in a copy of the cell held in the testbench, which prints its DC offset
from the cell (``tian_copy_offset_mv``). The loop gain is 6.9 dB at low
frequency, where the 20 pF source coupling isolates the input node, and falls
through 0 dB near 70 MHz as the source loads the node. It is no higher than
-6.1 dB from 0.3 to 10 GHz. The phase margin is 137 degrees at ff_cold and 147
degrees at ss_hot.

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

2.5 Replica bias feed switch
----------------------------

The replica read 10.9% low at code 31. Its bias diode sits at 1.07 V there,
and the NMOS feed switch, with its gate at vdd, could not pass the DAC current,
so the replica ran at 85% of its scaled current. A PMOS in parallel, driven
from the inverted enable, makes the feed a transmission gate and restores the
current at every code.

2.6 One-sided test step
-----------------------

The test current lowers the replica CG current by 20%, so the step measured
the chord conductance near 90% of the bias, 4.7% below the small-signal value.
A sink of half the test current (0.6 unit) was added at the replica node, which
centres the step on the bias. The small-signal conductance at idle is then
about 3% high, which is why the error is taken from the settled steps.

2.7 Drain load not seen by the replica
--------------------------------------

The short CG carries its drain impedance into the input conductance. At
1.6 GHz the main drain sees R_D in parallel with about 120 fF, while the DC
test sees the full R_D, which made the main stage 2% stronger at RF than its
replica. The replica's drain resistors were shortened to 324 ohm each, the real
part of that load.

3 Open points
=============

The residual replica error is the active inductor's loss, which the replica
cannot see. It is 0.30 mS at code 0, 0.41 mS at code 16 and 1.01 mS at
code 31, twice its budget there, so the error grows to -2.7% at code 31.
Without the inductor the replica is within +0.3 to +1.7% of the stage over all
codes at tt.

The booster current is set by (vdd - V_GS,CG - V_GS,b)/R_L, so it follows the
supply (``ib_supply_pct`` is 89% at tt, 55% at ff_cold and 196% at ss_hot).
At ss_hot the booster carries 1.21 mA at 1.8 V and the replica error is about
-4.4% at every code. At tt and 1.62 V the replica error is -2.2, -3.3 and
-3.2% at codes 0, 16 and 31, and the input conductance at code 31 is 19.4 mS,
below the 1/50.7 ohm target.

The self-resonance of the active inductor is 1.6 GHz. A 7 GHz self-resonance
with 50 nH needs less than 10 fF on the gyrator node, while the transconductor
alone adds about 60 fF for 10 mS.

The CG current at mid code is 0.49 mA and the booster current is 3.3 mA, in
place of 0.85 mA and 2.0 mA.
