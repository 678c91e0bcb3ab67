=========================
Input stage and replica
=========================

1. Design
=========

The input node is the source of a common-gate (CG) device, 48 um of
nfet_01v8_lvt at 0.15 um, whose gate a common-source booster drives in
antiphase, so the input conductance is about (1+A)·gm_cg. A sink of 20 unit
fingers, mirrored from the DAC's ``i_cg`` through a 1 um diode, sets the CG
current (0.42 mA at tt and mid code). The CG runs near weak inversion, so
its gm follows its current and the code. Its drain load R_D is 600 ohm.

The booster (121 um, 22 fingers of 5.5 um) sees the input through a 2 pF
MIM capacitor and takes its gate bias from ``vbn`` through 20 kohm, which
settles the high-pass in 40 ns. Its drain reaches the CG gate through a
cascode whose gate ``vcas`` holds the booster's V_DS at that of the bias
diode, and R_L (65 ohm) returns the CG gate to vdd. ``vbn`` is the core
diode of gm_bias, a constant-gm reference on res_high_po (doc/notes/
gm_bias.rst), so gm_B follows 1/R and A = gm_B·R_L is a ratio of like
resistors. A stays within 2.36 to 2.61 over the corners.

The DAC's coded outputs copy the constant-gm reference's ``icode`` current
too, so the CG's gm follows R_ref in part over the corners, and the code
trims what is left. The DC levels have one owner each. The CG gate sits at
vdd - I_B·R_L, the input node one V_GS below it, and the CG's V_DS is
V_GS + I_B·R_L - I_CG·R_D, which the supply does not move.

The replica (circuit/gm_replica.spice) is a full-scale copy of the stage,
powered only while ``en`` is high. Its sink is switched onto the main
stage's own diode, its booster's gate is tied to the shared ``vbn`` by a
transmission gate while ``track`` is high, and its cascode shares ``vcas``.
With ``track`` low the booster's gate holds its bias on the coupling
capacitor, so the test step sees the full boost. Two PMOS sources,
copied from the DAC's ``i_rep`` at 0.2 of the sink current, are steered
into the replica node and into R_ref (four 206 ohm res_high_po units in
parallel, 51.5 ohm at tt). A sink of half the test current raises the
replica's idle current, so the step swings the CG current symmetrically
about its bias. The replica's drain resistor (about 405 ohm) stands in for
the main drain load at 1.6 GHz, whose capacitance a DC test cannot see.
The source into the replica node is 1.5% wider than the one into R_ref and
stands in for the loss through the drawn stage's capacitance from in to
out (section 7.6).

The calibration keeps a bit while the replica's step is larger than the
reference's, so the search ends with the replica's conductance at
1/R_ref. The main stage's Re(Zin) at 1.6 GHz then follows R_ref, and the
design puts 50.7 ohm at tt.

2. Ports
========

The stage and the replica have the ports below.

=========  ================================================================
Port       Function
=========  ================================================================
in         input node (main stage)
out        CG drain, to the gain stage (main stage)
bias       sink diode, takes ``i_cg`` (main stage); ``bias_cg`` on the
           replica, which hangs on the same node
vbn        booster gate bias from gm_bias
vcas       booster cascode gate from gm_bias
itest      ``i_rep`` from the DAC, sets the test current (replica)
en         replica powered, sink and test mirrors on (replica)
track      booster gate tied to ``vbn`` (replica)
test       test current into vrep and vref, else to vss (replica)
vrep       replica node, to the preamplifier (replica)
vref       R_ref node, to the preamplifier (replica)
=========  ================================================================

3. Performance
==============

The figures below are schematic, from the run ``signoff run
signoff/jialna.toml`` of 2026-12-24 on bench/input_stage.sp, which drives
the stage from 50 ohm through the 300 fF pad with its active inductor, loads
it with the gain stage, and takes its currents from gm_bias and bias_dac at
each code. The replica's error is its settled test step, as the comparator
sees it, against the main stage's Re(Yin) at 1.6 GHz. The booster's supply
change is taken from 1.62 to 1.98 V at the corner's process and
temperature.

===================================  ======  =======  ======  =======  ======  =====
Figure                               tt      ss_cold  ss_hot  ff_cold  ff_hot  unit
===================================  ======  =======  ======  =======  ======  =====
Re(Yin) at 1.6 GHz, code 0           13.50   12.87    12.02   14.85    14.05   mS
Re(Yin) at 1.6 GHz, code 16          20.28   19.76    18.29   21.74    20.35   mS
Re(Yin) at 1.6 GHz, code 31          24.56   24.44    22.35   25.89    23.94   mS
conductance step a code, code 16     1.68    1.84     1.76    1.53     1.47    %
replica error, code 0                -0.08   0.51     0.37    -0.39    -0.79   %
replica error, code 16               0.23    0.56     0.58    0.50     0.02    %
replica error, code 31               0.52    0.72     1.00    1.11     0.78    %
replica step, code 16                4.00    2.65     4.22    3.74     5.79    mV
one LSB of the step difference       73.1    58.7     86.3    52.9     75.3    uV
booster current, code 16             4.15    2.94     4.07    4.12     5.82    mA
booster current change, 1.62-1.98 V  3.26    2.92     3.91    3.25     4.35    %
CG V_DS less V_DSAT, code 31         0.57    0.68     0.57    0.58     0.47    V
vdd less CG gate, code 31            0.30    0.24     0.35    0.25     0.37    V
input node, code 16                  0.78    0.61     0.54    1.04     0.95    V
boost loop gain at 100 MHz           -5.2    -5.8     -6.7    -4.4     -5.3    dB
boost loop phase margin              136     133      134     140      142     deg
===================================  ======  =======  ======  =======  ======  =====

The boost loop is probed from 10 MHz up with a Tian probe between the
cascode's drain and the CG gate, in two copies of the cell held in the
testbench, each with a bias and DAC of its own. The coupling high-pass
lowers the loop gain below a few MHz, and the loop gain peaks near 5 dB
where the 20 pF source coupling isolates the input node.

4. Mismatch budget
==================

Every device that sets the ratio between the main stage and the replica
has its random ratio from the kit's mismatch model, over 30 fixed seeds at
tt in bench/mismatch.sp (``signoff sim signoff/jialna.toml mismatch --corner
tt``, the same seeds as the mismatch rows of the run above). The table
multiplies each by its sensitivity of the trimmed Re(Zin). The sink's
share follows gm_cg's exponent in its current, 0.58 at tt, which is the
conductance step a code (1.68%) over the current step a code (2.91%). The
booster's and R_L's shares are A/(1+A) = 0.71 of their ratio. Quantisation
is one LSB over the square root of 12, and the comparator's decision noise
is its .noise estimate in LSB (0.21 at tt).

=====================================  ===========  ===========  ============
Pair                                   Ratio sigma  Sensitivity  Re(Zin) share
=====================================  ===========  ===========  ============
main and replica sinks, shared diode   0.54 %       0.58         0.31 %
main and replica CG, equal current     0.01 %       1            0.01 %
main and replica boosters, shared vbn  0.50 %       0.71         0.35 %
main and replica R_L                   0.59 %       0.71         0.42 %
test-current sources, one mirror       0.61 %       1            0.61 %
R_ref against its nominal              0.33 %       1            0.33 %
quantisation, centred                  1.68 % LSB   0.29         0.49 %
comparator decision noise (estimate)   0.21 LSB     1.68 %       0.36 %
root sum of squares                                              1.12 %
=====================================  ===========  ===========  ============

The budget is 2%. The coupling capacitors, the drain resistors and the
cascodes were not sampled here. The DAC's ``i_cg`` against ``i_rep`` drops
out, because the replica's sink hangs on the main stage's diode and the test
current's absolute value cancels between the two steps. Over the eight seeds
at tt of the run above, the trimmed Re(Zin) spreads 50.16 to 51.27 ohm
(sigma over mean 0.75%), while the untrimmed value spreads 46.19 to
49.19 ohm, so the calibration narrows the spread. The transient has no
device noise, so those runs carry no comparator noise.

Another draw of eight seeds, never used in the design, was run at tt and
ss_hot (``signoff sim signoff/jialna.toml startup --corner tt,ss_hot --seed
7``). The trimmed Re(Zin) spreads 50.74 to 52.01 ohm at tt (sigma over mean
0.85%) and 58.90 to 60.05 ohm at ss_hot (0.76%), against 46.97 to 51.44 and
52.28 to 56.32 ohm untrimmed. The codes lie at 9 to 15, and the gain is at
least 22.4 dB.

5. Noise
========

The table gives the largest shares of the output noise by device at 0.8 and
2.4 GHz, from .noise on the whole path at the calibrated code, in the run
above (``python3 -m jialna.noise_table build/signoff/jialna/spec/sparam``).
The noise figure is 5.08 and 5.13 dB at tt, 5.74 and 6.30 dB at ss_hot, and
5.83 and 5.57 dB at ff_hot, at 0.8 and 2.4 GHz.

==========================  ===========  ===========  ===========
Device                      tt           ss_hot       ff_hot
                            0.8 / 2.4    0.8 / 2.4    0.8 / 2.4
==========================  ===========  ===========  ===========
CG (xinput.xmcg)            22.9 / 29.8  27.3 / 32.5  22.1 / 28.7
booster (xinput.xmb)        22.8 / 24.6  27.4 / 26.5  20.1 / 22.1
R_D (xinput.xrd)            13.1 / 13.0  13.1 / 11.5  11.9 / 12.5
sink (xinput.xms)           8.9 / 8.6    6.7 / 5.5    9.9 / 10.5
inductor (xinductor.xm1)    9.3 / 0.8    5.1 / 0.3    10.2 / 1.0
gain stage (xgain.xm_amp)   6.2 / 8.9    6.4 / 9.9    6.9 / 9.5
R_L (xinput.xrl)            5.4 / 6.1    5.6 / 5.6    5.5 / 6.3
inductor load (xmpl)        2.7 / 0.3    1.4 / 0.1    3.2 / 0.4
==========================  ===========  ===========  ===========

Shares are in % of the output noise power, the source excluded. The first
circuit's NF was 7.9 dB at ss_hot, with the booster's current at 1.2 mA
there. Constant-gm bias now holds A within 2.36 to 2.61 and the booster at
33.7 to 44.4 mS over the corners (gm_bias bench, same run), and R_D is
600 ohm against the first circuit's 400 ohm.

6. Design failures
==================

6.1 Booster set by the supply
-----------------------------

The first circuit returned the booster's load to vdd with its gate on the
input node, so its current was (vdd - V_GS,B - V_GS,CG)/R_L and moved from
1.86 to 4.77 mA between 1.62 and 1.98 V at tt. The gate is now AC-coupled
and biased from the constant-gm diode, with a cascode. The current moves
by 2.9 to 4.4% over the supply range.

6.2 Calibration that widened the spread
---------------------------------------

The quarter-scale replica had its own sink diode, quarter-size short
boosters and separate test-current sources, and the trimmed Re(Zin)
spread 43.2 to 54.1 ohm over eight seeds. The replica is now full scale,
its sink and booster share the main stage's bias, and the test currents
come from one long mirror (section 4).

6.3 Code range across the corners
---------------------------------

With the DAC on the bench's fixed reference, the CG's gm at a given code
followed temperature and process, while R_ref followed the resistor corner,
and the search railed at code 31 at the hot corners (finding R11 of the
design review). The DAC's coded outputs now copy gm_bias's constant-gm
current, and the CG was widened from 24 to 48 um to run near weak
inversion, where its gm follows that current. The sink was then cut to 20
fingers, which puts the chosen codes at 10 to 21 over the corners in the
run of section 3.

6.4 Booster's noise at ss_hot
-----------------------------

With an 88 um booster at 28 mS, the sparam bench at ss_hot gave NF of
6.6 dB, and the booster a third of the output noise. The booster was widened
to 121 um at the same density (38.6 mS at tt) with R_L cut to 65 ohm, which
keeps A and the CG gate's headroom, and NF at ss_hot is now 6.3 dB.

6.5 Replica drain resistor
--------------------------

After R_D went to 600 ohm, the input_stage bench showed the replica with
the earlier 324 ohm drain resistor 5% high at mid code. The main drain's real part at 1.6 GHz is
lower than R_D because of the gain stage's input capacitance, and the
replica's resistor was set to about 440 ohm, where the error is centred
over code and corner.

7. Layout
=========

7.1 Floorplan
-------------

The stage is drawn by layout/input_stage.py as a cell of 106.6 by 42.0 um.
From left to right it holds the coupling capacitor, the gate feed resistor,
a column of devices and the filter capacitor. The column holds, from the
bottom up, the sink row, the row of CG and booster islands, the cascode,
R_L and two rows of headers in one n-well. A p-tap ring surrounds the cell,
and tap strips run beside the sink row and R_L. The coupling capacitor is
two MIMs stacked with bgate on the shared m4 plate. The input node is its
m3 and m5 plates; it enters on m3 at the left edge and runs on m5 to the
left end of the column, where it drops to the sink and CG source tracks.
The CG's drain strips are m1 only where they meet the out track, and the
booster drain's track lies between the in and out tracks.

The ports are placed as below, in um from the cell's lower-left corner.

=====  =====  ==============================  ============================
Port   Layer  Box (x0, y0, x1, y1)            Edge
=====  =====  ==============================  ============================
in     m3     0, 3.2, 2.0, 7.2                left
out    m3     104.6, 5.2, 106.6, 7.2          right
bias   m2     72.45, 0, 72.95, 4.0            bottom, under the vss rail
vbn    m2     34.925, 0, 35.425, 3.745        bottom, under the vss rail
vcas   m2     75.95, 0, 76.45, 18.465         bottom, under the vss rail
vdd    m3     0, 40.0, 106.6, 42.0            top rail
vss    m3     0, 0, 106.6, 2.0                bottom rail
=====  =====  ==============================  ============================

7.2 Matching
------------

The CG and booster need separate diffusions, so they are drawn as islands
along one row in the symmetric order D B4 C2 B4 C2 B6 C2 B4 C2 B4 D, where
B and C are booster and CG fingers and D is a two-finger dummy with every
terminal on vss. Each CG island has its drain on the single inner strip,
which keeps the junction on ``out`` small. The 20 sink fingers and the bias
diode share one diffusion, with the diode at the right end, and a dummy
finger on vss closes each end of that row. R_L has four legs between two
1 um dummy legs whose heads are tied to the substrate taps beside them.

7.3 Schematic changes
---------------------

The schematic describes the drawn devices, with the values kept. The
replica's coupling capacitor and R_L, the Tian copy in bench/input_stage.sp
and the R_L pair in bench/mismatch.sp follow the same split.

======  ============================  ==================================  ==============================
Device  Before                        Drawn                               Value at tt, high, low corner
======  ============================  ==================================  ==============================
xcc     one MIM, 31 x 31 um           cap_mim_m3_1 under cap_mim_m3_2,    +0.04% at tt
                                      21.93 x 21.93 um, bgate between
xrl     w = 22 um, l = 3.08 um        four legs, w = 5.5 um, l = 3.1 um   -0.05%
cwin    20 fF on the input node       removed                             extraction gives the wiring
cwg     20 fF on the CG gate          removed                             extraction gives the wiring
======  ============================  ==================================  ==============================

7.4 Extracted wiring
--------------------

The extracted netlist (``signoff extract``) of the first drawing, with
one MIM under bgate and full-length drain strips, gave the wiring
capacitance below on the RF nets, in fF. The final drawing has 4.9 fF
from in to out and 16.2 fF from bgate to vss.

=======  =====  =========================================
Net      Total  Largest parts
=======  =====  =========================================
in       125.1  bgate 89.8, vss 19.9, out 9.2, bias 3.5
gate     35.9   bdrain 20.8, vss 6.3, vcas 5.8
bgate    124.4  in 89.8, vss 30.4, bdrain 2.2, bias 1.1
out      21.9   in 9.2, vss 8.1, bdrain 2.2, bias 1.1
bdrain   53.0   vss 22.7, gate 20.8, vcas 3.4, bgate 2.2
=======  =====  =========================================

Magic counts the m4 to m3 overlap inside the capm area as wiring, so about
80 fF of the in to bgate part repeats the capacitor's own value and lies in
parallel with it. The same overlap puts 76 fF from bias to vss on the filter
capacitor. The 30 fF from bgate to vss is the bottom plate over the
substrate, and it lowers the coupling ratio by about 1.5%. Most of the in
to out and bdrain to gate parts are the m1 strips of the CG and cascode
fingers.

7.5 Wiring on the block bench
-----------------------------

The input_stage testbench simulates the schematic, so the parts of the
extracted wiring that move Re(Yin) at 1.6 GHz by about 0.05 mS or more
are added there as capacitors, on the main stage and on both Tian copies,
from Magic's extraction of the drawn core. The replica is not drawn and
gets none.

======  ==============================================  =====
Name    Nodes                                           fF
======  ==============================================  =====
cwio    in to out, CG finger strips                     4.9
cwbg    bgate to vss, booster gate track and bars       16.2
cwout   out to vss                                      8.1
cwgin   gain stage's input plate and the join to it     9.6
cwgg    gain stage's gate routes and bias resistor      8.2
======  ==============================================  =====

The in to out part lowers Re(Yin), because out follows in with a gain of
several times and a lagging phase. The capacitance on out and on the gain
stage's gate lowers the real part of the drain load, which raises Re(Yin).
The parts on in to vss change only the imaginary part. The first drawing
had 9.2 fF from in to out and 30.4 fF on bgate (the booster capacitor's
bottom plate); both were cut in the layout (the note on the drawn core,
section 5). With every part on the Tian copies, the loop's phase margin
moved by 0.2 degree and its gain at 100 MHz by 0.13 dB.

7.6 Replica centring
--------------------

The sink, the CG, the booster and the cascode are written one line a
finger in the input stage and in the replica, as drawn, because the kit
scales the corner shift of the threshold by an instance's width (the note
on the drawn core, section 5.3). With that, the replica is trimmed by two
sizes set together: its drain resistor R_D' is 3.75 um long (about
405 ohm), and its test source into vrep is 40.59 um against the
reference's 40 um, which lowers its reading by a fixed fraction. The width
was set so that the trimmed Re(Zin) of the extracted core lies inside the
centring row at every corner, with the block rows replica_error_code0, 16
and 31 inside +/-1.5%.

The figures of the replica rows and of the centring row are in the README
and in the note on the drawn core, from the sign-off run named there. The
replica bench (bench/replica.sp) repeats the replica error on the
extracted core: -0.9 to +1.9% over the three codes and five corners,
against -3.5 to +5.7% before the finger lines were split
(``signoff sim signoff/jialna.toml replica --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot``).

8. Open points
==============

The replica's error and the booster's gain missed their rows at some
crossings of the ranges before the core was drawn (doc/notes/crossings.rst),
and the crossings were not run again since. The replica's fixed drain
resistor cannot follow the drain capacitance when the cap corner moves
against the transistors.

The replica was centred against the drawn core as it stands. The real
parts of the active inductor and of the gain stage's input at 1.6 GHz
enter Re(Yin), so a change to either must be followed by the
input_stage testbench and the startup testbench at the five corners.
