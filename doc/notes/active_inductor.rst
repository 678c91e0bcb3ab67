===============
Active inductor
===============

Figures in this note are simulated on the schematic with the block's own
bench unless the text says extracted or names a run. Those of a former design were
read before its fix; those of the present design that name no run were
read before the core was drawn and are not rerun for this note. The
datasheet holds the present figures of every row, from the latest sign-off
run.

1. Design
=========

The active inductor is a gyrator-C to ground. A common-source
transconductor (xm1) drives the gyrator node y through a cascode (xm3), and
a source follower (xm2) returns y to the inner node x through a 1.4 kOhm
degeneration resistor (xr2). x reaches the amplifier's input through
3.7 pF of stacked MIM capacitors. The cell is an inductance of
C_y/(g_m1·g_m2) in parallel with a loss of about g_m2. Most of C_y is the
drain of the load (xmpl), so half of the transconductor's current is fed at
the cascode source (xmpd) to let g_m1 grow without growing the load.

The feed's 0.26 kOhm source resistor halves its noise current. The pole
that node d forms with the cascode's gm lags g_m1 and would give the port a
negative conductance near 2 GHz at the slow corners. A 20 fF gate-oxide
capacitor in series with 3.9 kOhm of poly at y (xmcz, xrz) adds a phase
advance that cancels the lag. Its zero moves with the resistor corner as
the pole moves with the bias current.

The transconductor's gate g sits 0.27 to 0.43 V above x, set by 5 uA
through rg (69 kOhm, bypassed by 0.8 pF). The gyrator node drops by as
much, which leaves the load 0.35 V at ss_cold.

The DAC current enters a weak-inversion NMOS diode and passes two Widlar
stages in series (39 and 20 kOhm), which compress its 2.7-to-1 range over
the code to 14% in the cell's currents. The output is close to PTAT over R,
so the core's gm follows res_high_po. Every mirror gate has a MIM filter
with its pole between 6 and 57 MHz.

The ports are listed below.

=====  =====================================================================
Port   Function
=====  =====================================================================
port   input node of the amplifier, AC-coupled inside the cell
bias   DAC current in, (11 + 0.6 x code)/20.6 of the constant-gm reference
       current, into an NMOS diode
vdd    supply
vss    ground
=====  =====================================================================

The main devices are listed below.

=================================  =================================
Device                             Size (w/l, um)
=================================  =================================
xm1 transconductor, lvt            24/0.15
xm3 cascode, lvt                   32/0.22
xm2 follower, lvt                  12/0.15
xmpl gyrator node load             98/0.7
xmpd feed at the cascode source    182/0.5
xrpd feed source resistor          20/15 (0.26 kOhm)
xmcz, xrz phase advance            2.3/1 and 1/11 (3.9 kOhm)
xcc coupling capacitor             6 x 12.43/12.43, stacked (3.7 pF)
xmw1, xmw2 Widlar outputs          320/1, 32/1
=================================  =================================

The block bench feeds each copy of the cell from its own gm_bias and
bias_dac, drives the port with a current from a noiseless 50 ohm source and
sweeps the code. A second copy carries 410 fF on its port for the pad and
the input stage and gives the input resonance. Inductance and loss are read
with the port capacitance, taken at 6.3 GHz, removed, so the inductance
reads a few percent above that of a fixed L and C. The figures of every
row at every corner are in the datasheet.

2. Layout
=========

The cell is drawn by layout/active_inductor.py (134.56 by 84.0 um). From
left to right it holds the DAC diode and the first Widlar stage between
their filter capacitors, the second Widlar stage, the PMOS mirror and the
feed above the NMOS mirrors and the gyrator core, the gyrator resistors
and the phase advance, and the coupling capacitor against the right edge.
No device or wire lies under a capacitor.

The coupling capacitor is a cap_mim_m3_1 under a cap_mim_m3_2 on the same
six units. Node x is the shared metal4 plate and port is both metal3 and
metal5, so x carries no bottom plate and the stack takes half the area of
one MIM. The port pin is on metal3. The three long resistors are straight
legs in series, each its own device, whose total matches the single
resistor at tt within 0.02%.

3. Design failures
==================

3.1 Inductance following the code
---------------------------------

On plain mirrors of the DAC current both gm fell with the current, and the
cell gave 385 nH at code 0 against 78 nH at code 16 (tt, schematic block
bench). One Widlar stage brought the ratio to 1.5 and the second, in
series, to 1.08.

3.2 Fully folded cascode
------------------------

Feeding three quarters of the transconductor's current at the cascode
source left the cascode a quarter of its gm. The gate-drain capacitance of
a 60 um transconductor then raised the port capacitance to 100 fF, and the
pole at the cascode source raised the inductance by 43% from 0.8 to
1.6 GHz. The cascode now carries half of the current, and the phase
advance cancels what is left of the pole.

3.3 Load headroom and level shift
---------------------------------

With the transconductor's gate on x, y sat at two gate-source voltages
and left the load 0.21 V at ss_cold, which raised C_y and the load's noise.
The level shift lowers y instead. The shift is a PTAT current times poly,
so it grows with temperature while the gate-source voltages fall. At
56 kOhm the follower sink left saturation at ss_cold, and at 42 kOhm the
inductance doubled at ff_hot. The sink and its mirrors are now 1 um long
and rg is 69 kOhm.

3.4 Series loss and negative loss
---------------------------------

The conductance at y appears in series with the inductance, so its share
of the loss grows as 1/L. With a 0.15 um cascode the loss reached 0.56 mS
at ff_cold. The cascode is now 0.22 um long, but the longer cascode and the
larger feed lag g_m1 further, and the port showed a negative Re(Z) near its
self-resonance at ss_hot. The phase advance restores a positive real part
at every corner.

3.5 Feed diode at 1.62 V
------------------------

A separate degenerated PMOS diode for xmpd needed 1.3 V of V_SG at
ss_cold and left the NMOS mirror below it 0.08 V out of saturation at
ss_hot. The feed now shares the load's gate and keeps only its own source
resistor.

3.6 Phase advance on the extracted cell
---------------------------------------

The extraction puts about 40 fF on node d, most of it inside xmpd's
fingers, against the junctions alone in the schematic. With the former
phase advance (17 fF and 2.7 kOhm) the least Re(Z) at ss_hot was -34 ohm
on the extracted cell. A sweep of the advance on the extracted netlist at
ss_hot gave 13.6 ohm at 2.3 um by 1 um and 11 um of poly, with the
resonance with 410 fF still above 0.8 GHz. A longer resistor brings the
negative conductance back, and a larger capacitor lowers the resonance.

3.7 Coupling capacitor on the input node
----------------------------------------

Drawn at 11 pF, the capacitor's metal3 plate put 55 fF on the amplifier's
input, and NF at ss_hot and 2.4 GHz reached 6.54 dB on the extracted core.
Cut to 3.7 pF, it raised the input resonance at ss_hot from 0.79 to
0.81 GHz and brought NF there to 6.46 dB (``signoff sim
signoff/jialna.toml sparam --corner ss_hot``, extracted core), at the cost
of NF at 0.8 GHz, where there is room.

4. Attempts on the corner spread
================================

Both gm follow 1/R and C_y follows the slow corner, so the inductance at one
code spreads over the corners. Single lvt devices on this bias spread 1.36
to 1.54 times in gm between ss_hot and ff_cold, so two gm in series spread
at least 1.85 times before C_y is counted. The row ai_inductance (50 nH
or more at every corner) protects NF at 0.8 GHz. Three attempts were made
on the schematic block bench, against the cell before them, whose
inductance spread 2.44 times from ff_cold to ss_hot. Their figures at mid
code are listed below.

=========================================  ==========  ==========  ======
Attempt                                    ff_cold     ss_hot      spread
=========================================  ==========  ==========  ======
1a, 100 fF of gate oxide at y              138.9 nH    279.6 nH    2.01
1b, follower in strong inversion           52.9 nH     120.6 nH    2.28
2, feed of 0.6 mA on its own diode         34.7 nH     77.5 nH     2.23
3, the cell of section 1 (schematic)       38.1 nH     82.5 nH     2.17
=========================================  ==========  ==========  ======

Attempt 1a raised the inductance 2.2 to 2.7 times with the spread, and 1b
let the loss reach 0.66 mS at ff_cold and the self-resonance fall to
2.31 GHz. Attempt 2 met the resonance and noise aims but failed as in
section 3.5. Attempt 3 puts the input resonance first. With a spread of
2.17, a resonance at 0.85 GHz at ss_hot leaves about 38 nH at ff_cold, so
ai_inductance stays unmet at the fast corners and is listed in
signoff/pending. The whole amplifier's NF holds at every corner on the
extracted core.

The self-resonance row (7 GHz) allows about 10 fF at the port with 50 nH,
less than the transconductor's own gate, and is listed as well.

5. Open points
==============

The drawn cell on its own extraction turns capacitive below 2.4 GHz,
because the metal3 plate of the coupling capacitor and the wiring at the
port add about 40 fF where the schematic leaves room for about 7 fF. Since
x and port are one node at these frequencies, the cure is a lower L·C at
the slow corners or less plate on the port, not a different plate order.
The whole amplifier's S11 and NF hold on the extracted core, where that
capacitance is counted. The item stands in signoff/pending as
drawn_ai_inductive, with its figures.
