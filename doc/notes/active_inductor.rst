===============
Active inductor
===============

1. Design
=========

The active inductor is a gyrator-C to ground. A common-source
transconductor (xm1, 24 um, nfet_01v8_lvt) drives the gyrator node y through
a cascode (xm3), and a source follower (xm2) returns y to the cell's inner
node x through a 1.4 kOhm degeneration resistor (xr2). x reaches the
amplifier's input through an 11 pF MIM capacitor. With g_m1 the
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
corners. A 17 fF gate-oxide capacitor in series with 2.7 kOhm of poly (xmcz,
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

=================================  ===============  ===========  ==========
Device                             Size (w/l, um)   Current      gm
=================================  ===============  ===========  ==========
xm1 transconductor, lvt            24/0.15          795 uA       7.51 mS
xm3 cascode, lvt                   32/0.22          385 uA       5.20 mS
xm2 follower, lvt                  12/0.15          33 uA        0.70 mS
xmpl gyrator node load             98/0.7           385 uA       2.62 mS
xmpd feed at the cascode source    182/0.5          410 uA       4.17 mS
xrpd feed source resistor          20/15            410 uA       0.26 kOhm
xmcz phase-lead capacitor          2/1, with 2.7k
xcc coupling capacitor             75/75 MIM                     11 pF
xmw1, xmw2 Widlar outputs          320/1, 32/1      4.1, 7.1 uA
=================================  ===============  ===========  ==========

2. Performance
==============

The figures below are schematic, from
``signoff sim signoff/jialna.toml active_inductor --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot`` on bench/active_inductor.sp. The bench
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
phase lead of section 1 cancels what is left of the pole.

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
without the phase lead.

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
lead. It met the resonance and noise targets with 1.1 mA, and failed as in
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
