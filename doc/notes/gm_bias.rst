=====================
Booster bias, gm_bias
=====================

1. Design
=========

gm_bias sets the gate bias ``vbn`` of the main and replica boosters and the
gate ``vcas`` of their cascodes. It is a beta multiplier on res_high_po, so
the booster's gm follows 1/R and the boost factor A = gm_B·R_L is a ratio of
like resistors, as the jialna architecture (revision 2, sections 1 and 4)
asks.

The booster diode is the reference's own core device. It is two booster
fingers (nfet_01v8_lvt, 2 x 5.5 um, L = 0.15 um) whose gate is ``vbn``, so the
loop sets the gm of the very device that the 121 um booster copies at 11
times its width. A separate diode fed from a core at a lower density would add a
mirror and a second device type between R and the booster, and each would
move A over the corners.

The diode is cascoded like the booster. A resistor of 1.2 kohm from ``vcas``
down to ``vbn`` carries the diode current, so ``vcas`` sits about 0.45 V
above ``vbn`` and the cascode device, at the booster cascode's density, leaves
the diode at 0.37 V of V_DS at tt. The booster's cascode on ``vcas`` then
holds the booster's drain within 10 to 35 mV of the diode's drain at every
corner, and the supply no longer moves the mirror ratio (design review,
finding R23). A plain stack of the diode under a cascode-type diode would put
``vcas`` at 1.66 V at tt and 1.71 V at ss_cold, above the 1.62 V supply.

The degenerated side is 16 booster fingers at 1/96 of the diode density over
six res_high_po segments of 1.18 um by 3.08 um (7.1 kohm). The segments have
R_L's length, so R and R_L have the same share of contact head resistance,
whose corner and temperature behaviour differ from the body's. A cascode fed
from a tap on the 1.2 kohm resistor keeps the supply off this short device.
Its gate comes through a 50 kohm, 1 pF filter. A 12:1 PMOS mirror (L = 1 um)
closes the loop. The start-up is a weak PMOS pull-up against a sense device
on ``vbn``, with a kick device from the mirror gate into ``vbn``. Once the
cell runs, the kick device is off and the pull-up draws 0.8 to 2.4 uA.
``vbn`` carries 1.8 pF and ``vcas`` 0.8 pF of MIM decoupling.

A third PMOS of the mirror, 8 of its 12 unit fingers, gives ``icode``, about
21 uA at tt. The DAC's coded outputs copy it, so the CG and the active
inductor are biased by the same constant-gm current as the booster.

The ports are listed below.

======  ==============================================================
Port    Function
======  ==============================================================
vbn     booster gate bias, to the main booster through its 20 kohm
        resistor and to the replica booster through its track switch
vcas    gate of the booster cascodes
icode   constant-gm current out, to the DAC's code reference
vdd     supply
vss     ground
======  ==============================================================

The booster path that the bias expects, and that the testbench copies, is
given below. The input stage must use the same cascode, since the diode's
cascode is sized to it.

==================  ============================================================
Device              Size
==================  ============================================================
booster             nfet_01v8_lvt, w = 121 um, l = 0.15 um, nf = 22
booster cascode     nfet_01v8_lvt, w = 121 um, l = 0.25 um, nf = 22, gate on vcas
R_L                 res_high_po, w = 22 um, l = 3.08 um (64.7 ohm at tt)
gate resistor       res_high_po, w = 0.35 um, l = 39.5 um (40.3 kohm) in the
                    testbench, 20 kohm in the input stage
coupling capacitor  cap_mim_m3_1, 22 um x 22 um (1 pF) in the testbench
==================  ============================================================

2. Performance
==============

The figures below are schematic, from the run ``signoff run
signoff/jialna.toml`` of 2026-12-24 on bench/gm_bias.sp at each corner, made
before the core was drawn. The diodes and the degenerated side are now
written one line a finger, as drawn (the note on the drawn core, section
5.3), and the booster load of the testbench likewise; the final run of that
command gives A from 2.37 (ff_hot) to 2.58 (row boost_factor), and the
table was not made again. A is
the booster's gm times R_L, with R_L read from its DC drop in the same run.
The supply change is the booster current at 1.98 V less that at 1.62 V, over
its value at the corner's supply. The kick is 40 fC into ``vbn`` from a 1 V
step through 40 fF. Start-up runs two copies of the cell from supply ramps
of 100 us and 1 ms, and the start check compares each copy's current with
its own settled value.

==================================  ======  =======  ======  =======  ======  =====
Figure                              tt      ss_cold  ss_hot  ff_cold  ff_hot  unit
==================================  ======  =======  ======  =======  ======  =====
booster current                     4.15    2.94     4.07    4.13     5.83    mA
booster gm_B                        38.6    36.3     33.7    44.4     41.5    mS
R_L                                 64.7    71.8     75.3    54.3     56.9    ohm
A                                   2.49    2.61     2.54    2.41     2.36
booster V_DS                        0.384   0.321    0.426   0.328    0.448   V
diode V_DS                          0.366   0.312    0.412   0.306    0.413   V
vdd less CG gate                    0.269   0.211    0.307   0.224    0.332   V
booster current, 1.62 to 1.98 V     3.2     2.9      3.9     3.2      4.3     %
icode                               21.0    14.8     20.8    20.8     29.3    uA
cell supply current                 426     300      416     424      594     uA
vbn                                 0.786   0.821    0.815   0.756    0.762   V
vcas                                1.237   1.172    1.318   1.142    1.321   V
started, both ramps                 1       1        1       1        1
==================================  ======  =======  ======  =======  ======  =====

The kick's size and recovery, the start times and the supply where the
current settles were measured on the 88 um booster of the first sizing,
with the same cell. The kick on ``vbn`` was 17 to 21 mV, recovery to
0.1 mV took 4.9 to 7.0 ns, and the start time after the ramp's 90% point
was at most 5.5 us on the 100 us ramp and 34 us on the 1 ms ramp
(ss_cold).

The rows gm_bias_start (start_ok at least 1) and boost_factor (A from 2.2 to
3.0) hold at every corner. The band on A comes from the noise budget of the
architecture (revision 2, section 4). The CG's share of the excess noise goes
as γ/(1+A) and R_L's as R_L/((1+A)²·Rs), and a fall of A to 1.9 at ff_hot
would take NF to about 7.1 dB (design review, finding R21). At A = 2.2 the
two shares are 9% and 20% above their values at 2.5, about half of their rise
at 1.9 (21% and 46%). The upper bound of 3.0 keeps (1+A)
within 15% of its typical value, so the CG's gm span that the five-bit code
must cover stays near R_ref's own (design review, finding R22).

The cell draws 0.43 mA at tt, not the 0.15 mA first allotted. An 88 um
booster needs 3.0 mA for 28 mS at L = 0.15 um, where 2.1 and 2.3 mA give
only 23.7 and 24.9 mS (tt, V_DS = 0.37 V), and the two-finger diode carries
an eighth of that. The booster was later widened to 121 um at the same
density for its noise share (doc/notes/input_stage.rst), and runs at
4.15 mA at tt.

3. Crossings
============

The crossings of the ranges are in doc/notes/crossings.rst, run through
crossings/crossings.toml. A is 2.31 at ff_hot and 1.62 V, 2.30 and 2.17 at
ss_cold and ss_hot with low resistors and capacitors, and 2.69 and 2.68 at
ff_cold and ff_hot with high ones, and the cell starts at every crossing.

A falls to 2.17 with slow transistors, low resistors and 85 C, below the
2.2 of boost_factor. The booster runs at gm/ID of 7 to 12, where an L =
0.15 um device is partly velocity saturated and its gm grows with current more
slowly than a square law gives. Over that crossing gm_B follows R^-0.44
rather than 1/R, so A keeps about half of the resistor spread. The kit's own
corners pair low resistors with fast transistors, whose higher mobility
lowers the inversion level again, and so hide the effect. A lower diode and
booster density would bring the cell closer to a true constant gm, at the
cost of a wider booster on the input node. This crossing is unmended and
listed in signoff/pending.

4. Mismatch
===========

Eight fixed-seed mismatch samples at tt were run on the 88 um booster of the
first sizing, through a configuration that adds a sampled row on
gm_bias.boost_a to signoff/jialna.toml, with ``--samples 8``. That
configuration is not kept, and the figures are schematic. The booster's
density is unchanged since, so A's spread carries over, while its current
now scales by 121/88.

===================================  ==============  =======  =====
Figure                               Range           Sigma    unit
===================================  ==============  =======  =====
A                                    2.37 to 2.58    0.072
booster gm_B                         26.8 to 29.0    0.78     mS
booster current                      2.72 to 3.26    0.185    mA
booster V_DS less diode V_DS         10 to 27        6.1      mV
booster current, 1.62 to 1.98 V      3.2 to 3.4      0.08     %
cell supply current                  385 to 414      9.9      uA
recovery to 0.1 mV, rising kick      5.9 to 6.2      0.11     ns
started, both ramps                  1 in all
===================================  ==============  =======  =====

The sigma of A is 2.9%. The diode's threshold against the booster's is the
largest share (4.3 mV against 1.5 mV sigma from the kit's mismatch model). A
single-finger diode, at half the current, gave 4.4% against 3.3% for two
fingers over sixteen seeds in a design run, and widened the corner spread of A
from +4.6/-5.2% to +6.1/-6.3%.

5. Design notes
===============

5.1 Diode of one finger
-----------------------

The kit scales its corner shift of V_T with the total width of a device, so a
5.5 um diode moves against the 88 um booster from corner to corner. Sixteen
single fingers carried 0.947 times the booster's current at ss_cold and 1.031
times at ff_cold at equal bias, and two fingers halved that error. The diode
is two fingers.

5.2 Supply on the degenerated device
------------------------------------

Without its cascode, the drain of the 16-finger device follows vdd through
the PMOS diode, and DIBL at L = 0.15 um moved the booster current by 11.9% at
tt and up to 14.8% over the corners between 1.62 and 1.98 V. The cascode from
the tap on the 1.2 kohm resistor brought this to 2.9 to 4.3%. The PMOS diode
needs 1.1 to 1.2 V, so the cascode gate could not come from ``vcas``.

5.3 Long degenerated device
---------------------------

A degenerated device at L = 1 um held the supply change near 3%, but A then
spread by +14.7% at ss_cold and -12.6% at ff_hot, since a long device shares
neither the threshold nor the velocity saturation of the booster. The device
is kept at the booster's L and cascoded.

5.4 Cascode length
------------------

With both cascodes at L = 0.15 um, the booster's drain sat 42 to 75 mV above
the diode's at 1.98 V, because the booster's cascode works above 1 V of
V_DS and the diode's at 0.4 V, and the supply change of the booster current
was 3.6 to 4.8%. At L = 0.25 um the offset is 15 to 35 mV and the change 2.9
to 4.3%.

5.5 Recovery from the kick
--------------------------

With the degenerated device's gate on ``vbn``, ``vbn`` took 20.4 ns to come
within 0.1 mV after the 40 fC kick at tt. The fast part settled in 2 ns, and
a tail of about 0.4 mV with a 14 ns time constant came back through the
mirror gate, which carries roughly 4 pF of L = 1 um PMOS gate. A mirror at L = 0.5
um recovered in 13 to 18 ns but raised the supply change to 7.0 to 7.7%. The
50 ns filter on the degenerated device's gate keeps the kick out of the loop,
and recovery now takes 4.3 to 7.0 ns on either edge at every corner.

5.6 Start-up
------------

With the kick device removed from a copy of the cell, both ramp copies ended
at 0.3 nA at tt and 6 pA at ss_cold, the zero-current state, while the DC
solution of the same cell ran at 405 and 285 uA. At ff_hot, leakage started
the cell 28 us after the 90% point of the 100 us ramp. With the start-up in
place every corner and crossing starts, between 1.38 and 1.56 V of the
ramp. The
testbench holds no external kick. Its start check first compared each copy
with the DC copy, and under mismatch the copies' own draws differ by more than
5%, so each copy is now compared with its own operating point, which must lie
within 20% of the DC copy's.
