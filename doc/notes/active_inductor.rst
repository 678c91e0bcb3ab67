===============
Active inductor
===============

1. Design
=========

The active inductor is a gyrator-C to ground. A common-source
transconductor (xm1, 24 um, nfet_01v8_lvt) drives the gyrator node y through
a cascode (xm3), and a source follower (xm2) returns y to the cell's inner
node x through a 1.4 kOhm degeneration resistor (xr2). x reaches the
amplifier's input through 3.7 pF of stacked MIM capacitors. With g_m1 the
transconductance of xm1 and g_m2 that of the degenerated follower, the cell
is an inductance of C_y/(g_m1·g_m2) in parallel with a loss of about g_m2.
C_y is the capacitance of node y. Most of it is the drain of the load
(xmpl), so half of the transconductor's current is fed at the cascode source
(xmpd) to let g_m1 grow without growing the load.

The feed has a 0.26 kOhm source resistor, which halves its noise current
(its effective transconductance is 2.0 mS against 4.2 mS) and uses headroom
that node d has at every corner. The feed's short devices keep the
capacitance at d low, but the pole that d forms with the cascode's gm still
lags g_m1 and gives the port a negative conductance near 2 GHz at the slow
corners. A 20 fF gate-oxide capacitor in series with 3.9 kOhm of poly (xmcz,
xrz) at y adds a zero that cancels that lag. The zero moves down with the
resistor corner as the pole does with the bias current, so the loss stays
positive at ss_hot without adding much at the fast corners.

The transconductor's gate g sits 0.27 to 0.43 V above x. A 5 uA current
through rg (69 kOhm, bypassed by 0.8 pF) sets the shift. The gyrator node,
one follower gate-source voltage above x, drops by as much, which leaves the
load 0.35 V at ss_cold.

The DAC current enters a weak-inversion NMOS diode and passes through two
Widlar stages in series (xmw1 and xmw2, 39 and 20 kOhm), which compress its
2.7-to-1 range over the code to 14% in the cell's currents. The stage output
is close to PTAT over R, so the gm of the core follows res_high_po and falls
only 5 to 11% from -40 to 85 C. Every mirror gate has a MIM filter with its
pole between 6 and 57 MHz.

The ports are listed below.

=====  =====================================================================
Port   Function
=====  =====================================================================
port   input node of the amplifier, AC-coupled inside the cell
bias   DAC current in, (11 + 0.6 x code)/20.6 of the constant-gm reference
       current, into an NMOS diode (21.4 uA at tt and mid code, 14.6 to
       30.3 uA over the corners)
vdd    supply
vss    ground
=====  =====================================================================

The main devices at tt and mid code are listed below.

=================================  ========================  ===========  ==========
Device                             Size (w/l, um)            Current      gm
=================================  ========================  ===========  ==========
xm1 transconductor, lvt            24/0.15                   795 uA       7.51 mS
xm3 cascode, lvt                   32/0.22                   385 uA       5.20 mS
xm2 follower, lvt                  12/0.15                   33 uA        0.70 mS
xmpl gyrator node load             98/0.7                    385 uA       2.62 mS
xmpd feed at the cascode source    182/0.5                   410 uA       4.17 mS
xrpd feed source resistor          20/15                     410 uA       0.26 kOhm
xmcz phase-advance capacitor       2.3/1, with 3.9k
xcc coupling capacitor             6 x 12.43/12.43, stacked               3.7 pF
xmw1, xmw2 Widlar outputs          320/1, 32/1               4.1, 7.1 uA
=================================  ========================  ===========  ==========

2. Performance
==============

The figures below are schematic, from
``signoff sim signoff/jialna.toml active_inductor --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot`` on bench/active_inductor.sp, run before
the cell was drawn (with 5 fF wire-load estimates on x, y and d and the
former phase advance of 17 fF and 2.7 kOhm). Section 6 gives the schematic and
extracted figures of the drawn cell. The bench
feeds each copy of the cell from its own gm_bias and bias_dac, with iref at
20 uA and the code on voltage sources, so the DAC current follows the corner
as it does in the amplifier. It drives the port with a current into a
noiseless 50 ohm source and sweeps codes 0, 3, 16, 28 and 31. A second copy
of the cell carries 410 fF on its port, which stands in for the 300 fF pad
and the input stage, and gives the input resonance. Inductance and loss are
read with the port capacitance (taken at 6.3 GHz) removed. The noise factor
is the noise current at the port against 4kT/50, and includes the DAC's
noise. Supply current excludes the DAC.

The figures at mid code are listed below.

===============================  ======  =======  ======  =======  ======  =====
Figure                           tt      ss_cold  ss_hot  ff_cold  ff_hot  unit
===============================  ======  =======  ======  =======  ======  =====
DAC current                      21.4    14.6     21.0    21.3     30.3    uA
inductance at 1.6 GHz            55.7    72.3     82.5    38.1     48.7    nH
inductance at 0.8 GHz            50.2    64.8     73.1    34.2     45.4    nH
loss at 1.6 GHz                  0.095   0.054    0.027   0.293    0.329   mS
Q at 1.6 GHz                     18.8    25.5     43.9    8.9      6.2
port capacitance                 36.5    39.0     39.5    30.5     34.0    fF
self-resonance                   3.07    2.67     2.51    3.78     3.34    GHz
least Re(Z), 10 MHz to 10 GHz    18.2    26.3     29.4    13.3     27.2    ohm
noise factor at 0.8 GHz          0.349   0.223    0.209   0.608    0.421
noise factor at 2.4 GHz          0.067   0.050    0.049   0.096    0.079
supply current                   0.871   0.603    0.848   0.867    1.217   mA
vdd less the gyrator node        0.78    0.35     0.56    1.00     1.22    V
===============================  ======  =======  ======  =======  ======  =====

The least Re(Z) is taken over codes 0, 16 and 31. The figures against code
are listed below. The inductive band is the run of frequencies with Im(Z)
above zero that holds 1.6 GHz.

================================  ======  =======  ======  =======  ======  =====
Figure                            tt      ss_cold  ss_hot  ff_cold  ff_hot  unit
================================  ======  =======  ======  =======  ======  =====
inductive from, code 0            0.20    0.17     0.16    0.25     0.23    GHz
inductive to, code 0              2.95    2.56     2.42    3.63     3.28    GHz
inductive from, code 16           0.21    0.17     0.16    0.26     0.23    GHz
inductive to, code 16             3.07    2.67     2.51    3.78     3.34    GHz
inductive from, code 31           0.21    0.18     0.17    0.27     0.23    GHz
inductive to, code 31             3.13    2.74     2.56    3.87     3.35    GHz
least Im(Z) in band, code 0       283     376      427     185      227     ohm
least Im(Z) in band, code 16      261     345      395     170      219     ohm
least Im(Z) in band, code 31      250     329      378     162      218     ohm
resonance with 410 fF, code 3     1.018   0.900    0.852   1.219    1.101   GHz
resonance with 410 fF, code 16    1.045   0.925    0.873   1.253    1.108   GHz
resonance with 410 fF, code 28    1.062   0.942    0.887   1.276    1.103   GHz
inductance, code 0                60.0    78.6     89.1    41.1     50.0    nH
inductance, code 31               53.4    68.9     79.1    36.4     49.1    nH
loss, code 0                      0.083   0.045    0.024   0.259    0.261   mS
loss, code 31                     0.104   0.060    0.030   0.315    0.393   mS
noise factor at 0.8 GHz, code 0   0.316   0.202    0.191   0.542    0.419
noise factor at 0.8 GHz, code 31  0.369   0.237    0.220   0.649    0.401
================================  ======  =======  ======  =======  ======  =====

The fast and hot corner at low supply was run once with ``--corner ff_hot
--at vdd=1.62`` on the same bench (ss_cold is itself at 1.62 V). At mid code
it gives 49.8 nH and 0.253 mS at 1.6 GHz, a noise factor of 0.420 at
0.8 GHz, a resonance with 410 fF of 1.077 GHz at code 3 and 1.110 GHz at
code 28, 0.80 V above the gyrator node and 1.16 mA.

Over 8 fixed-seed mismatch samples at tt (``--samples 8``), which include
the DAC's own mismatch (20.5 to 21.9 uA at mid code), the inductance at
1.6 GHz spans 52.5 to 57.8 nH, the loss 0.086 to 0.111 mS, the resonance
with 410 fF at code 3 0.968 to 1.033 GHz, the noise factor at 0.8 GHz 0.329
to 0.375 and the least Re(Z) 18.0 to 18.7 ohm.

In one sparam run of the whole amplifier at each corner (``signoff sim
signoff/jialna.toml sparam --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--samples 0``), with the other cells as they stood while they were being
revised, the figures below were obtained. They are indicative. The row
marked previous cell repeats the small-signal deck of the same runs, at the
same codes, with the cell as it stood before this revision.

================================  ======  =======  ======  =======  ======  =====
Figure                            tt      ss_cold  ss_hot  ff_cold  ff_hot  unit
================================  ======  =======  ======  =======  ======  =====
calibrated code                   13      10       10      20       22
input resonance                   0.938   0.871    0.825   1.051    0.906   GHz
input resonance, previous cell    0.825   0.705    0.695   0.955    0.837   GHz
NF, worst in band                 5.13    4.40     6.30    4.55     5.81    dB
S11, worst in band                -15.8   -15.2    -14.1   -14.6    -14.4   dB
Re(Zin) at 1.6 GHz                50.4    55.3     59.1    42.4     43.8    ohm
cell's noise share at 0.8 GHz     16.1    11.1     9.2     27.2     18.3    %
================================  ======  =======  ======  =======  ======  =====

In those runs the input node carried about 450 fF besides the cell's port
capacitance, not 410 fF, so the bench's resonance at ss_hot read 4% above
the amplifier's. At ff_hot and 0.8 GHz the cell's noise, as a part of the
amplifier's noise factor, is 0.52 against 0.57 for the previous cell at the
same code, and NF there is 5.81 dB against 5.89 dB. At ss_hot and 2.4 GHz
NF is 6.30 dB against 6.29 dB.

3. Design failures
==================

3.1 Inductance following the code
---------------------------------

The cell as it stood before, on plain mirrors of the DAC current, had
385 nH at code 0 against 78 nH at code 16 at tt in this bench, because both
gm fall with the current. One Widlar stage brought the ratio to 1.4 to 1.6
and the second, in series, to 1.08.

3.2 Fully folded cascode
------------------------

The first cut fed three quarters of the transconductor's current at the
cascode source to keep the load small. The cascode then had a quarter of the
transconductor's gm, its source swung 3.4 times the gate voltage, and the
gate-drain capacitance of a 60 um transconductor raised the port
capacitance to 100 fF. The pole at the same node raised the inductance by
43% from 0.8 to 1.6 GHz. The cascode now carries half of the current and the
phase advance of section 1 cancels what is left of the pole.

3.3 Load headroom at 1.62 V and -40 C
-------------------------------------

With the transconductor's gate on x, node y sat at two gate-source voltages,
about 1.41 V at ss_cold, and left the load about 0.21 V at 0.35 mA. A load
with that little headroom needs a low overdrive and so a large gm, and its
noise adds to the transconductor's. The level shift of section 1 lowers y
instead. A load close to triode also raises C_y at ss_cold. Raising the shift
at ss_cold from 0.18 to 0.24 V took the inductance there from 115 to 105 nH
in this bench.

3.4 Level shift that grows with temperature
-------------------------------------------

The shift is the PTAT stage current times a poly resistor, so it grows with
temperature while the gate-source voltages fall. With rg at 56 kOhm the
follower sink left saturation at ss_cold, and at 42 kOhm the inductance at
ff_hot doubled and its Q halved. The sink and its mirrors are now 1 um long,
which lowers their saturation voltage. With 5 uA through 69 kOhm the shift
is 0.27 V at ss_cold and 0.43 V at ff_hot, where the sink keeps 0.10 V and
the cascode 0.08 V above saturation.

3.5 Series loss from the load and the cascode
---------------------------------------------

With 0.5 um load devices the loss was 0.63 mS at 1.6 GHz at ff_cold, and
more than 1 mS at 0.8 GHz at tt. The conductance at y appears in series with
the inductance, so its share of the loss grows as 1/L. In the previous cell
it is 0.078 mS at ff_cold, most of it the output conductance of a 0.15 um
cascode over a 0.15 um transconductor. Once the inductance at ff_cold fell
to 37 nH, that gave a loss of 0.56 mS there. The cascode is now 0.22 um
long. At 0.25 um the loss fell to 0.25 mS but became negative at ss_hot
without the phase advance.

3.6 Negative loss at the slow corners
-------------------------------------

The pole at d lags the transconductor, most at ss_hot where the cascode's
gm is lowest. With the larger feed and the longer cascode the port showed a
negative Re(Z) near its self-resonance at ss_hot (least Re(Z) -15 kOhm). The
gate-oxide capacitor and poly resistor at y restore the loss to 0.027 mS at
ss_hot and the least Re(Z) to 13 ohm at ff_cold.

3.7 Feed diode at 1.62 V
------------------------

Attempt 2 of section 4 fed xmpd from a diode of its own, degenerated in
the same ratio as the feed. The PMOS diode needs 1.3 V of V_SG at ss_cold,
which with its resistor drop of 0.2 to 0.3 V left the NMOS mirror below it
out of saturation (0.08 V short at ss_hot). The feed now shares the load's gate
and has only its own source resistor.

4. Attempts on the corner spread
================================

The inductance at one code spreads over the corners because both gm follow
1/R and C_y follows the slow corner. Each factor alone was measured on the
previous cell with this bench (79.6 nH at tt, mid code). Its effect on the
inductance at 1.6 GHz is listed below.

================================  ===========
Condition alone, from tt          Inductance
================================  ===========
res and cap high                  x 1.27
ss transistors                    x 1.04
85 C                              x 1.11
-40 C                             x 0.92
1.62 V                            x 1.08
================================  ===========

On the cell's own bias current, single lvt devices spread 1.36 times in gm
between ss_hot and ff_cold at 45 uA/um, and 1.54 times at 2.8 uA/um. Two gm
in series therefore spread at least 1.85 times before C_y is counted.

The attempts are listed below with their figures at mid code from the same
bench, against the previous cell. The spread is the inductance at ss_hot
over that at ff_cold.

===================================  ======  =======  ======  =======  ======  =====
Figure                               tt      ss_cold  ss_hot  ff_cold  ff_hot  unit
===================================  ======  =======  ======  =======  ======  =====
previous, inductance at 1.6 GHz      79.6    115.1    124.8   51.2     65.0    nH
previous, resonance, code 3          0.896   0.738    0.723   1.099    0.987   GHz
previous, noise factor at 0.8 GHz    0.301   0.139    0.146   0.682    0.453
previous, loss at 1.6 GHz            0.144   0.160    0.097   0.324    0.272   mS
1a, inductance at 1.6 GHz            196.2   248.3    279.6   138.9    161.2   nH
1a, resonance, code 3                0.585   0.521    0.498   0.688    0.644   GHz
1a, noise factor at 0.8 GHz          0.068   0.049    0.048   0.104    0.091
1b, inductance at 1.6 GHz            79.9    111.7    120.6   52.9     67.4    nH
1b, loss at 1.6 GHz                  0.434   0.395    0.339   0.655    0.612   mS
1b, self-resonance                   2.87    2.43     2.31    3.56     2.97    GHz
2, inductance at 1.6 GHz             51.0    67.2     77.5    34.7     44.6    nH
2, resonance, code 3                 1.062   0.932    0.877   1.273    1.146   GHz
2, noise factor at 0.8 GHz           0.340   0.217    0.202   0.601    0.411
2, loss at 1.6 GHz                   0.109   0.065    0.042   0.316    0.387   mS
2, supply current                    1.10    0.70     0.96    1.14     1.55    mA
3, inductance at 1.6 GHz             55.7    72.3     82.5    38.1     48.7    nH
3, resonance, code 3                 1.018   0.900    0.852   1.219    1.101   GHz
3, noise factor at 0.8 GHz           0.349   0.223    0.209   0.608    0.421
3, loss at 1.6 GHz                   0.095   0.054    0.027   0.293    0.329   mS
===================================  ======  =======  ======  =======  ======  =====

Attempt 1 aimed at the spread with the previous currents. In 1a about
100 fF of gate oxide (4 by 3 um) was added at y, where its value falls by
4% at the slow corner while the junctions rise, and the level shift at
ss_cold was raised to 0.24 V. The spread fell from 2.44 to 2.01, close to that of the
gm alone, but the inductance rose 2.2 to 2.7 times. In 1b the follower ran
in strong inversion without degeneration (2/0.5 um), so that g_m2 follows
R^-0.5. Its spread was 2.28, the loss reached 0.66 mS at ff_cold and the
self-resonance fell to 2.31 GHz at ss_hot. Neither brings the spread under
1.8, so the later attempts put the resonance first.

Attempt 2 raised g_m1 with a feed of 0.6 mA at the cascode source on a
degenerated diode of its own, a 9.8 pF coupling capacitor and the phase
advance. It met the resonance and noise targets with 1.1 mA, and failed as in
section 3.7.

Attempt 3 is the cell of section 1. The spread is 2.17. The resonance with
410 fF is 0.852 GHz or more at ss_hot and 0.900 GHz or more at ss_cold for
codes 3 to 28, and 1.276 GHz at most. The noise factor at 0.8 GHz at ff_hot
is 0.421 against 0.453 for the previous cell in this bench.

5. Open points
==============

5.1 Inductance at the fast corners
----------------------------------

The inductance at 1.6 GHz and mid code is 38.1 nH at ff_cold and 48.7 nH at
ff_hot against 50 nH, so the row on it is not met at the fast corners. With
the spread of 2.17, a resonance of 0.85 GHz at ss_hot leaves 38 nH at
ff_cold. The noise at 0.8 GHz that the row protects is held instead by the
larger g_m1 and coupling capacitor.

5.2 Resonance in the amplifier at ss_hot
----------------------------------------

In the sparam runs of section 2 the input node carried about 450 fF, and the
resonance at ss_hot was 0.825 GHz, above the 0.8 GHz row but below the
0.85 GHz aim. The 410 fF stand-in needs updating as the input stage
settles.

5.3 Self-resonance
------------------

The self-resonance is 2.51 to 3.78 GHz against 7 GHz. At 7 GHz and 50 nH the
port may carry 10 fF, less than the transconductor's own gate capacitance.
The inductive band reaches 2.42 GHz at ss_hot and code 0, just above the
band.

5.4 Coupling capacitor's bottom plate
-------------------------------------

The kit's MIM model has no bottom-plate capacitance. Magic's extraction
rules give metal3 12.4 aF/um² to substrate, about 70 fF for the 75 um
capacitor. On either side of the capacitor it sits on the input node at RF,
and it will lower the resonance by about 7% after extraction (about 2% for
the previous 38 um capacitor). Counted inside the cell, 70 fF ended its
inductive band near 1.6 GHz.

5.5 Supply current
------------------

The cell draws 0.87 mA at tt and 1.22 mA at ff_hot, against 0.57 and
0.77 mA before. The larger g_m1 buys the lower inductance at the same noise.

5.6 Inductance measure
----------------------

The port capacitance is read at 6.3 GHz, where the gyrator still gives
1/(ωL). The measure therefore reads a few percent above the inductance of a
model with fixed L and C.

6. Layout
=========

6.1 Floorplan
-------------

The cell is drawn by layout/active_inductor.py with the devices of
layout/devices.py. It is 134.56 um wide and 84.0 um high (11,303 um²). A
substrate tap ring runs inside the edge, the vss rail (metal3, 2 um) along
the bottom edge and the vdd rail along the top. From left to right the cell
holds the DAC diode and the first Widlar stage between their filter
capacitors, the second Widlar stage with its resistor in the n-well, the
PMOS mirror and the feed with its source resistor above the NMOS mirrors
and the gyrator core, the gyrator resistors and the phase advance with cg
below them, and the coupling capacitor against the right edge. The bottom
plates of the filter capacitors are part of the rails. No device or wire
lies under a capacitor. The mirror diodes sit beside their copies with the
same orientation and finger width.

The pins are listed below, in the cell's coordinates (um). The port pin is
on metal3, the coupling capacitor's outer plate, because metal4 there
carries x.

=====  ======  ================================
Pin    Layer   Box (x0, y0, x1, y1)
=====  ======  ================================
port   metal3  131.56, 37.0, 134.56, 47.0
bias   metal2  1.2, 0, 1.7, 0.5 (stub from y 0)
vdd    metal3  0, 82.0, 134.56, 84.0
vss    metal3  0, 0, 134.56, 2.0
=====  ======  ================================

6.2 Coupling capacitor
----------------------

The coupling capacitor is two MIMs stacked over the same six units of
12.43 um a side, in two columns and three rows: cap_mim_m3_1 between
metal3 and metal4, and cap_mim_m3_2 between metal4 and metal5 above it.
Node x is the shared metal4 plate, and port is both metal3 and metal5,
joined beside the stack by via3 and via4 on a metal4 island 1.4 um from
cap2m. The metal3 plate is the only plate that faces the substrate, so x
carries no bottom plate, and the stack takes half the area of one MIM.

In every unit the via4 cuts (0.8 um) sit on a 1.6 um grid and the via3
cuts of the lower MIM in the gaps between them, so that the two MIM
contacts never overlap. x reaches the bottom plate of cg (also x) through
a via3 on a 0.8 um metal3 ledge of that plate, 1.4 um from the stack's
capm, and a metal4 strap 0.4 um from cg's top plate (g).

The capacitor was first drawn at 11 pF (units of 21.535 um). On the
extracted core its metal3 plate put 55 fF on the amplifier's input, and
the noise figure at ss_hot and 2.4 GHz came to 6.54 dB against the 6.5 dB
limit (`signoff sim signoff/jialna.toml sparam --corner ss_hot`, extracted).
Halving it to 5.6 pF halved the plate and raised the input resonance at
ss_hot from 0.781 to 0.809 GHz, at a cost of 0.03 dB of noise figure at
0.8 GHz, where the noise figure has room. After the later changes of the
input stage and the replica (the note on the drawn core, section 5) the
resonance at ss_hot was 0.790 GHz, and 3.7 pF (units of 12.43 um) brings
it to 0.809 GHz with the noise figure at ss_hot at 6.46 dB (`signoff sim
signoff/jialna.toml sparam --corner ss_hot,ff_cold`, extracted core). The
noise figure at ff_cold rises from 4.75 to 5.06 dB, at 0.8 GHz.

cg stays one MIM with x on its bottom plate. Stacked in the same way, it
put 18.0 fF from x to vss against 17.0 fF, because the metal5 plate and its
connection outweigh the smaller metal3 plate, and the resonance at ss_hot
and code 3 fell from 0.803 to 0.802 GHz.

6.3 Schematic changes
---------------------

The schematic describes what is drawn. The three long resistors are
straight legs in series, each its own device, and each leg length gives the
total of the single resistor at tt within 0.02% on the kit's model. The
coupling capacitor is twelve units of 12.43 um, 3.7 pF in all (both MIM
models have the same area and perimeter terms). The wire-load estimates at x, y and d are removed, since
the extraction gives the wiring. The phase advance is sized for the drawn
cell, as in section 6.4. The changes are listed below.

======  =====================  =========================================
Device  Before (w/l, um)       Drawn (w/l, um)
======  =====================  =========================================
xrw1    1/120                  6 legs of 1/19.01
xrw2    1/60                   3 legs of 1/19.205
xrg     0.35/68                4 legs of 0.35/16.26
xcc     75/75 MIM              6 units of 12.43/12.43 cap_mim_m3_1
                               (x, port) under 6 of cap_mim_m3_2
                               (port, x)
xrz     1/7                    1/11 (3.9 kOhm)
xmcz    2/1 (17 fF)            2.3/1 (20 fF)
cwx     5 fF                   removed
cwy     5 fF                   removed
cwd     5 fF                   removed
======  =====================  =========================================

6.4 Phase advance on the extracted cell
---------------------------------------

The extraction puts about 40 fF on node d, against the junctions alone in
the schematic. Most of it lies inside the devices: 17 fF from the drain to
the source strips of xmpd, 9 fF to its gates (pm) and 5 fF to y through
xm3. The routing of d (a metal2 track across xmpd and one metal3 column)
adds about 7 fF and was already short. The larger capacitance lowers the
pole at d, and with the former phase advance the least Re(Z) at ss_hot was
-34 ohm on the extracted cell.

The phase advance was swept on the extracted netlist at ss_hot. A larger gate
capacitor cancels the lag but adds to C_y and lowers the resonance with
410 fF, and a longer resistor beyond about 12 um brings the negative
conductance back. The figures at ss_hot are listed below.

================  ===========  ==========================
xrz l / xmcz w    Least Re(Z)  Resonance, code 3
================  ===========  ==========================
7 / 2 (former)    -34.5 ohm    0.808 GHz
10 / 2            1.4 ohm      0.809 GHz
12 / 2.2          6.5 ohm      0.807 GHz
11 / 2.3          13.6 ohm     0.804 GHz
12 / 2.5          13.6 ohm     0.801 GHz
7 / 3             13.6 ohm     0.784 GHz
================  ===========  ==========================

11 um and 2.3 um hold the real part at every corner with the resonance
above 0.8 GHz (0.803 GHz on the drawn cell). At 13.6 ohm the least Re(Z) is no longer set near the
self-resonance.

6.5 Extracted cell
------------------

The figures of this section and of section 6.6 were made with the 11 pF
stack, before the capacitor was cut (section 6.2). With the final 3.7 pF
stack the same bench on the extracted cell (``signoff sim`` on that
configuration, ``--corner tt,ss_hot,ff_cold``) gives an inductive band at
code 0 up to 2.18 GHz at tt, 1.83 GHz at ss_hot and 2.61 GHz at ff_cold, a
self-resonance of 1.89 to 2.73 GHz, 36.6 nH at ff_cold, a loss of at most
0.41 mS and a least Re(Z) of 13.9 ohm. The whole amplifier's figures on
the final extracted core are in the note on the drawn core.

Magic's extraction (``signoff extract``) gives the capacitances below on
the gyrator nodes. The inner coupling of the multi-finger devices is
counted, so most of the figure at y and d is the strip-to-strip
capacitance of xmpl and xmpd, not routing.

=====  ========  ==================================================
Net    Total     Largest parts
=====  ========  ==================================================
x      514 fF    460 fF to port, 36 fF to g, 17 fF to vss
port   516 fF    460 fF to x, 55.5 fF to vss
g      46 fF     36 fF to x, 6 fF to vss
d      40 fF     17.5 fF to spd, 9 fF to pm, 5 fF to y, 5 fF to vss
y      25 fF     10 fF to vdd, 5 fF to pm, 5 fF to d
s      8 fF      4 fF to vss, 2 fF to vdd
=====  ========  ==================================================

The 460 fF from port to x and the 36 fF from g to x are plate overlaps
inside the capacitors, which Magic counts beside the MIM devices. They add
4% to both capacitors. The 55.5 fF from port to vss is the stack's metal3
plate (about 18 aF/um², fringe included). Before the stack, x carried
99 fF to vss.

The bench was run on the extracted cell by signoff at the five corners,
with bias_dac and gm_bias as schematics, from a configuration of kind
analog that lists the cell's layout, the five corners and the block's
rows. The command was
``signoff sim ai_ext.toml active_inductor --corner tt,ss_cold,ss_hot,ff_cold,ff_hot``.
The figures are listed below, at mid code where no code is named, before
(the single MIM and the former phase advance) and after.

=============================  =======  =======  =======  =======  =======  ====
Figure                         tt       ss_cold  ss_hot   ff_cold  ff_hot   unit
=============================  =======  =======  =======  =======  =======  ====
inductance at 1.6 GHz, before  55.4     71.8     81.7     38.6     50.0     nH
inductance at 1.6 GHz, after   53.5     68.9     78.2     37.7     49.0     nH
port capacitance, before       153.9    155.5    155.5    149.6    152.0    fF
port capacitance, after        115.4    116.9    116.9    111.0    113.6    fF
self-resonance, before         1.71     1.52     1.44     2.04     1.80     GHz
self-resonance, after          1.97     1.75     1.65     2.36     2.08     GHz
resonance, code 3, before      0.917    0.816    0.776    1.081    0.973    GHz
resonance, code 3, after       0.949    0.844    0.803    1.119    1.006    GHz
least Re(Z), before            7.6      7.5      -4.1     7.3      8.1      ohm
least Re(Z), after             13.6     13.7     13.6     13.0     14.3     ohm
least Im(Z), code 0, before    -9702    -15399   -27938   -3535    -2722    ohm
least Im(Z), code 0, after     -7521    -10714   -14739   -3251    -2620    ohm
least Im(Z), code 16, before   -9754    -14341   -26903   -3437    -2162    ohm
least Im(Z), code 16, after    -7823    -11508   -15790   -1888    -2166    ohm
least Im(Z), code 31, before   -9264    -13704   -25050   -3354    -1767    ohm
least Im(Z), code 31, after    -7836    -11549   -15267   175      -1813    ohm
inductive to, code 0, before   1.65     1.60     1.60     1.96     1.78     GHz
inductive to, code 0, after    1.90     1.68     1.60     2.27     2.05     GHz
loss at 1.6 GHz, before        0.069    0.026    0.005    0.267    0.319    mS
loss at 1.6 GHz, after         0.135    0.067    0.039    0.378    0.395    mS
noise factor, before           0.365    0.240    0.228    0.597    0.410
noise factor, after            0.361    0.238    0.227    0.584    0.403
=============================  =======  =======  =======  =======  =======  ====

An inductive edge of 1.60 GHz means that Im(Z) is not positive at 1.6 GHz.
Every row but the inductive range, ai_inductance and ai_self_resonance
(the last two missed on the schematic too) now holds on the extracted cell.
The least Re(Z) is 13.0 ohm or more, the loss is 0.395 mS at most, and the
resonance with 410 fF at code 3 is 0.803 GHz at ss_hot, above the 0.8 GHz
row with little margin.

The same command with ``--schematic`` gives the schematic figures below,
before and after the changes of section 6.3. The bench run from the
project's configuration (``signoff sim signoff/jialna.toml active_inductor``)
gives the same figures.

=============================  =======  =======  =======  =======  =======  ====
Figure                         tt       ss_cold  ss_hot   ff_cold  ff_hot   unit
=============================  =======  =======  =======  =======  =======  ====
inductance at 1.6 GHz, before  52.7     68.9     78.4     35.9     46.0     nH
inductance at 1.6 GHz, after   52.0     67.5     76.7     35.9     46.2     nH
port capacitance, before       30.4     32.8     33.3     24.2     28.0     fF
port capacitance, after        30.3     32.8     33.3     23.8     27.7     fF
self-resonance, before         3.33     2.89     2.72     4.12     3.63     GHz
self-resonance, after          3.39     2.94     2.76     4.20     3.69     GHz
resonance, code 3, before      1.051    0.926    0.878    1.260    1.138    GHz
resonance, code 3, after       1.046    0.922    0.874    1.253    1.129    GHz
least Re(Z), before            18.2     26.3     29.4     13.3     27.2     ohm
least Re(Z), after             18.2     26.3     29.4     13.3     27.2     ohm
least Im(Z), code 0, before    264      353      398      173      212      ohm
least Im(Z), code 0, after     267      355      401      176      215      ohm
least Im(Z), code 16, before   244      324      369      158      204      ohm
least Im(Z), code 16, after    247      326      371      161      207      ohm
least Im(Z), code 31, before   233      309      353      151      204      ohm
least Im(Z), code 31, after    236      311      356      153      207      ohm
inductive to, code 0, before   3.20     2.77     2.62     3.95     3.57     GHz
inductive to, code 0, after    3.26     2.81     2.66     4.03     3.63     GHz
loss at 1.6 GHz, before        0.112    0.066    0.037    0.331    0.366    mS
loss at 1.6 GHz, after         0.180    0.109    0.074    0.442    0.438    mS
noise factor, before           0.385    0.243    0.228    0.681    0.465
noise factor, after            0.373    0.237    0.223    0.650    0.447
=============================  =======  =======  =======  =======  =======  ====

On the schematic the new phase advance raises the loss by 0.04 to 0.11 mS (0.442 mS
at ff_cold against the 0.5 mS row), lowers the inductance by up to 2.2% and
the noise factor by up to 4.6%, and moves the resonance by less than 1%.

6.6 Inductive range after extraction
------------------------------------

The extracted cell is not inductive up to 2.4 GHz at any corner except
ff_cold at code 31, so the three inductive-range rows are missed. On the
schematic, code 0 at ss_hot stays inductive to 2.66 GHz with 33 fF at the
port, which leaves about 7 fF for the layout. The coupling capacitor's
outer plate alone carries 55.5 fF. Removed from the extracted netlist, the
capacitances at ss_hot give the figures below.

=====================================  ================  ===============
Removed                                Port capacitance  Inductive to,
                                                         code 0
=====================================  ================  ===============
nothing                                116.9 fF          below 1.6 GHz
port and x to vss                      44.5 fF           2.32 GHz
port and x to vss, every part at d     43.3 fF           2.45 GHz
=====================================  ================  ===============

An 11 pF MIM capacitor therefore cannot meet the range at the slow corners,
whichever of its nodes faces the substrate, because x and port are one node
at these frequencies. At tt the range holds to 2.79 GHz once the plate
capacitance is removed. Meeting it needs a lower L·C at the slow corners
(a smaller coupling capacitor or a lower inductance), which is a change of
the design, not of the layout.
