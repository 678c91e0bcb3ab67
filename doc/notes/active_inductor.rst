===============
Active inductor
===============

1. Design
=========

The active inductor is a gyrator-C to ground. A common-source
transconductor (xm1, 16 um, nfet_01v8_lvt) drives the gyrator node y through
a cascode (xm3), and a source follower (xm2) returns y to the cell's inner
node x through a 2.5 kOhm degeneration resistor (xr2). x reaches the
amplifier's input through a 2.9 pF MIM capacitor. With g_m1 the
transconductance of xm1 and g_m2 that of the degenerated follower, the cell
is an inductance of C_y/(g_m1·g_m2) in parallel with a loss of about g_m2.
C_y is the capacitance of node y and has no capacitor of its own. Most of it
is the drain of the load (xmpl), so 30% of the transconductor's current is
fed at the cascode source (xmpd) to keep that device small.

The transconductor's gate g sits about 0.2 V above x. A 9 uA current
through rg (26 kOhm, bypassed by 0.8 pF) sets the shift. The gyrator node,
one follower gate-source voltage above x, drops by as much, which leaves the
load 0.28 V at ss_cold where it would otherwise have about 0.1 V.

The DAC current enters a weak-inversion NMOS diode and passes through two
Widlar stages in series (xmw1 and xmw2, 39 and 20 kOhm), which compress its
2.7-to-1 range over the code to 14% in the cell's currents. The stage output
is close to PTAT over R, so the weak-inversion gm of the core holds over
temperature and its corner spread follows res_high_po. Every mirror gate has a
MIM filter with its pole between 6 and 57 MHz, and the mirrors' noise is
below 1% of the cell's at 0.8 GHz.

The ports are listed below.

=====  =====================================================================
Port   Function
=====  =====================================================================
port   input node of the amplifier, AC-coupled inside the cell
bias   DAC current in, 11 uA + code x 0.6 uA, into an NMOS diode at 0.61 to
       0.71 V
vdd    supply
vss    ground
=====  =====================================================================

The main devices at tt and mid code are listed below.

=================================  ===============  ===========  ==========
Device                             Size (w/l, um)   Current      gm
=================================  ===============  ===========  ==========
xm1 transconductor, lvt            16/0.15          488 uA       4.90 mS
xm3 cascode, lvt                   30/0.15          338 uA       5.27 mS
xm2 follower, lvt                  12/0.15          31 uA        0.67 mS
xmpl gyrator node load             80/0.7           338 uA       2.21 mS
xmpd feed at the cascode source    35/0.7           150 uA
xmw1, xmw2 Widlar outputs          320/1, 32/1      4.1, 7.0 uA
=================================  ===============  ===========  ==========

2. Performance
==============

The figures below are schematic, from
``signoff sim signoff/jialna.toml active_inductor --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot`` on bench/active_inductor.sp. The bench
drives the port with a current into a noiseless 50 ohm source and sweeps the
DAC current over codes 0, 3, 16, 28 and 31. A second copy of the cell carries
550 fF on its port, which stands in for the 300 fF pad and the input stage,
and gives the input resonance. Inductance and loss are read with the port
capacitance (taken at 6.3 GHz) removed. The noise factor is the cell's noise
current at the port against 4kT/50. Supply current excludes the DAC current.

The figures at mid code are listed below.

===============================  ======  =======  ======  =======  ======  =====
Figure                           tt      ss_cold  ss_hot  ff_cold  ff_hot  unit
===============================  ======  =======  ======  =======  ======  =====
inductance at 1.6 GHz            79.9    110.6    125.1   51.4     67.3    nH
inductance at 0.8 GHz            66.4    98.7     108.1   40.3     55.8    nH
loss at 1.6 GHz                  0.143   0.169    0.097   0.322    0.254   mS
Q at 1.6 GHz                     8.7     5.3      8.2     6.0      5.8
port capacitance                 24.4    26.3     26.9    20.0     23.0    fF
self-resonance                   3.11    2.68     2.50    3.87     3.37    GHz
least Re(Z), 10 MHz to 10 GHz    39.8    84.5     70.0    33.5     49.8    ohm
noise factor at 0.8 GHz          0.299   0.146    0.145   0.677    0.434
noise factor at 2.4 GHz          0.042   0.030    0.029   0.064    0.052
supply current                   0.568   0.424    0.545   0.577    0.728   mA
vdd less the gyrator node        0.68    0.28     0.45    0.91     1.08    V
===============================  ======  =======  ======  =======  ======  =====

The least Re(Z) is taken over codes 0, 16 and 31. The figures against code
are listed below. The inductive band is the run of frequencies with Im(Z)
above zero that holds 1.6 GHz.

================================  ======  =======  ======  =======  ======  =====
Figure                            tt      ss_cold  ss_hot  ff_cold  ff_hot  unit
================================  ======  =======  ======  =======  ======  =====
inductive from, code 0            0.33    0.27     0.25    0.43     0.38    GHz
inductive to, code 0              3.00    2.58     2.42    3.73     3.27    GHz
inductive from, code 16           0.34    0.28     0.26    0.44     0.39    GHz
inductive to, code 16             3.11    2.68     2.50    3.87     3.37    GHz
inductive from, code 31           0.35    0.28     0.27    0.45     0.40    GHz
inductive to, code 31             3.17    2.74     2.55    3.96     3.43    GHz
least Im(Z) in band, code 0       364     529      612     205      281     ohm
least Im(Z) in band, code 16      334     486      566     184      259     ohm
least Im(Z) in band, code 31      318     463      541     173      248     ohm
resonance with 550 fF, code 3     0.793   0.660    0.638   0.973    0.859   GHz
resonance with 550 fF, code 16    0.813   0.675    0.653   0.999    0.877   GHz
resonance with 550 fF, code 28    0.825   0.685    0.662   1.016    0.886   GHz
inductance, code 0                85.9    119.0    134.3   55.6     71.6    nH
inductance, code 31               76.7    106.1    120.3   49.2     65.2    nH
loss, code 0                      0.131   0.153    0.091   0.288    0.231   mS
loss, code 31                     0.151   0.179    0.102   0.344    0.271   mS
noise factor at 0.8 GHz, code 0   0.269   0.134    0.134   0.592    0.397
noise factor at 0.8 GHz, code 31  0.317   0.153    0.152   0.731    0.452
================================  ======  =======  ======  =======  ======  =====

The crossings were run once with ``--corner ss_cold --at vdd=1.62`` and
``--corner ff_hot --at vdd=1.62``, on the same bench. The first is the
ss_cold corner itself. Their figures at mid code are listed below.

================================  ================  ===============  =====
Figure                            ss_cold, 1.62 V   ff_hot, 1.62 V   unit
================================  ================  ===============  =====
inductance at 1.6 GHz             110.6             72.7             nH
inductance at 0.8 GHz             98.7              61.2             nH
loss at 1.6 GHz                   0.169             0.252            mS
least Im(Z) in band, code 0       529               310              ohm
least Im(Z) in band, code 31      463               271              ohm
inductive to, code 0              2.58              3.15             GHz
resonance with 550 fF, code 3     0.660             0.824            GHz
resonance with 550 fF, code 28    0.685             0.854            GHz
noise factor at 0.8 GHz           0.146             0.375
supply current                    0.424             0.689            mA
================================  ================  ===============  =====

Over 8 fixed-seed mismatch samples at tt (``--samples 8``) the inductance at
1.6 GHz spans 77.4 to 85.0 nH, the loss 0.132 to 0.151 mS, the resonance
with 550 fF at mid code 0.802 to 0.823 GHz and the supply current 0.533 to
0.591 mA.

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
43% from 0.8 to 1.6 GHz. The cascode now carries 70% of the current and
holds the Miller factor near 2.

3.3 Load headroom at 1.62 V and -40 C
-------------------------------------

With the transconductor's gate on x, node y sat at two gate-source voltages,
about 1.41 V at ss_cold, and left the load about 0.21 V at 0.35 mA. A load
with that little headroom needs a low overdrive and so a large gm, and its
noise adds to the transconductor's. The level shift of section 1 lowers y
instead.

3.4 Level shift that grows with temperature
-------------------------------------------

The shift is the PTAT stage current times a poly resistor, so it grows with
temperature while the gate-source voltages fall. With rg at 56 kOhm the
follower sink left saturation at ss_cold, and at 42 kOhm the inductance at
ff_hot doubled and its Q halved. At 26 kOhm the shift is 0.19 V at ss_cold
and 0.27 V at ff_hot.

3.5 Series loss from the load
-----------------------------

With 0.5 um load devices the loss was 0.63 mS at 1.6 GHz at ff_cold, and
more than 1 mS at 0.8 GHz at tt. The load's output conductance appears in
series with the inductance, so its share of the loss grows as 1/f². Load
devices of 0.7 um and the feed at the cascode source, which lets the
follower run with less gm for the same inductance, bring the loss at
1.6 GHz to 0.32 mS at ff_cold.

4. Open points
==============

4.1 Input resonance at the slow corners
---------------------------------------

With 550 fF on the port the resonance is 0.64 to 0.69 GHz at ss_cold and
ss_hot, and 0.793 GHz at tt and code 3, below the band. The inductance at
1.6 GHz spreads 2.4 times over the corners at one code, from 51.4 nH at
ff_cold to 125.1 nH at ss_hot, because the gm of both transconductors
follows 1/R and the transconductor is in moderate inversion. A resonance of
0.8 GHz at ss_hot and code 3 needs about 80 nH there, which by that spread
is 33 nH at ff_cold against the 50 nH that the inductance row asks for, so
with this spread no sizing meets both. The inductance row was kept, and the
resonance is in band at tt (codes 16 and 28), ff_cold and ff_hot.

In one sparam run of the whole amplifier at each corner, with the other
cells as they stood while they were being revised, the calibrated input
resonance was 0.81 GHz at ss_hot and 0.87 to 1.12 GHz at the other corners.
The 550 fF stand-in is therefore pessimistic.

4.2 Self-resonance
------------------

The self-resonance is 2.50 to 3.87 GHz against 7 GHz. At 7 GHz and 50 nH the
port may carry 10 fF, less than the transconductor's own gate capacitance at
4.9 mS and the 5 fF wire estimate together. The inductive band reaches
2.42 GHz at ss_hot and code 0, just above the band.

4.3 Noise at the fast corners
-----------------------------

The noise factor at 0.8 GHz is 0.30 at tt and 0.43 and 0.68 at ff_hot and
ff_cold, where the inductance is lowest. In the sparam runs above the cell's
share of the excess noise at 0.8 GHz was 12.5% at tt, 5 to 6% at the slow
corners, 16% at ff_hot and 24% at ff_cold.

4.4 Inductance measure
----------------------

The port capacitance is read at 6.3 GHz, where the gyrator still gives
1/(ωL). The measure therefore reads about 7% above the inductance of a model
with fixed L and C. With the capacitance taken from the slope of ω·Im(Y)
against ω² between 6.3 and 10 GHz (29 to 30 fF), the inductance at 1.6 GHz
is 76.8 nH at tt, 48.8 nH at ff_cold and 122.5 nH at ss_hot.
