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

2. Design notes
===============

The figures of a former design below come from its block bench on the
schematic before each fix; those of the present design from the same bench
in ``signoff run signoff/jialna.toml`` of 2026-12-25, also on the schematic.

2.1 Diode of one finger
-----------------------

The kit scales its corner shift of V_T with the total width of a device, so a
5.5 um diode moves against the 88 um booster from corner to corner. Sixteen
single fingers carried 0.947 times the booster's current at ss_cold and 1.031
times at ff_cold at equal bias, and two fingers halved that error. The diode
is two fingers.

2.2 Supply on the degenerated device
------------------------------------

Without its cascode, the drain of the 16-finger device follows vdd through
the PMOS diode, and DIBL at L = 0.15 um moved the booster current by 11.9% at
tt and up to 14.8% over the corners between 1.62 and 1.98 V. The cascode from
the tap on the 1.2 kohm resistor brought this to 2.9 to 4.3%. The PMOS diode
needs 1.1 to 1.2 V, so the cascode gate could not come from ``vcas``.

2.3 Long degenerated device
---------------------------

A degenerated device at L = 1 um held the supply change near 3%, but A then
spread by +14.7% at ss_cold and -12.6% at ff_hot, since a long device shares
neither the threshold nor the velocity saturation of the booster. The device
is kept at the booster's L and cascoded.

2.4 Cascode length
------------------

With both cascodes at L = 0.15 um, the booster's drain sat 42 to 75 mV above
the diode's at 1.98 V, because the booster's cascode works above 1 V of
V_DS and the diode's at 0.4 V, and the supply change of the booster current
was 3.6 to 4.8%. At L = 0.25 um the offset is 15 to 35 mV and the change 2.9
to 4.3%.

2.5 Recovery from the kick
--------------------------

With the degenerated device's gate on ``vbn``, ``vbn`` took 20.4 ns to come
within 0.1 mV after the 40 fC kick at tt. The fast part settled in 2 ns, and
a tail of about 0.4 mV with a 14 ns time constant came back through the
mirror gate, which carries roughly 4 pF of L = 1 um PMOS gate. A mirror at L = 0.5
um recovered in 13 to 18 ns but raised the supply change to 7.0 to 7.7%. The
50 ns filter on the degenerated device's gate keeps the kick out of the loop,
and recovery now takes 4.3 to 7.1 ns on either edge at every corner.

2.6 Start-up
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
