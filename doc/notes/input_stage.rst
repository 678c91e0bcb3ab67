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
resistors. A stays within 2.37 to 2.58 over the corners (gm_bias bench on
the schematic, in the run of section 4).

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
parallel, 51.5 ohm at tt, as the startup bench measures it). A sink of half the test current raises the
replica's idle current, so the step swings the CG current symmetrically
about its bias. The replica's drain resistor (about 405 ohm) stands in for
the main drain load at 1.6 GHz, whose capacitance a DC test cannot see.
The source into the replica node is 1.5% wider than the one into R_ref and
stands in for the loss through the drawn stage's capacitance from in to
out (section 5.7).

The calibration keeps a bit while the replica's step is larger than the
reference's, so the search ends with the replica's conductance at
1/R_ref. The main stage's Re(Zin) at 1.6 GHz then follows R_ref, and the
design puts 50.7 ohm at tt. The block testbench drives the stage from 50 ohm
through the 300 fF pad with its active inductor, loads it with the gain
stage and takes its currents from gm_bias and bias_dac at each code. The
replica's error is its settled test step, as the comparator sees it,
against the main stage's Re(Yin) at 1.6 GHz. The figures of its rows at
every corner are in the datasheet.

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

3. Mismatch budget
==================

Every device that sets the ratio between the main stage and the replica
has its random ratio from the kit's mismatch model, over 30 fixed seeds at
tt in bench/mismatch.sp (``signoff sim signoff/jialna.toml mismatch --corner
tt``, schematic). The table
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
cascodes are not sampled. The DAC's ``i_cg`` against ``i_rep`` drops out,
because the replica's sink hangs on the main stage's diode and the test
current's absolute value cancels between the two steps. The transient has
no device noise, so the startup runs over seeds carry no comparator noise.

4. Noise
========

The table gives the largest shares of the output noise by device at 0.8 and
2.4 GHz, from .noise on the whole path on the extracted core at the
calibrated code, in the run ``signoff run signoff/jialna.toml`` of
2026-12-25 that ended SIGNOFF OPEN (``python3 -m jialna.noise_table
build/signoff/jialna/spec/sparam``, which sums Magic's fingers by their
model and nets). The noise figure in that run is 5.32 and 5.26 dB at tt,
5.89 and 6.46 dB at ss_hot, and 6.15 and 5.71 dB at ff_hot, at 0.8 and
2.4 GHz.

==========================  ===========  ===========  ===========
Device                      tt           ss_hot       ff_hot
                            0.8 / 2.4    0.8 / 2.4    0.8 / 2.4
==========================  ===========  ===========  ===========
CG (xinput.xmcg)            22.2 / 30.1  26.8 / 32.5  21.7 / 29.2
booster (xinput.xmb)        21.8 / 24.5  26.8 / 26.5  19.5 / 22.1
R_D (xinput.xrd)            12.4 / 12.6  12.7 / 11.1  11.2 / 12.1
inductor (xinductor.xm1)    11.5 / 0.8   6.3 / 0.4    12.1 / 1.0
sink (xinput.xms)           8.2 / 8.2    6.4 / 5.3    8.9 / 10.0
gain stage (xgain.xm_amp)   6.0 / 9.3    6.3 / 10.4   6.6 / 9.8
R_L (xinput.xrl)            5.3 / 6.1    5.5 / 5.7    5.4 / 6.3
inductor load (xmpl)        3.3 / 0.3    1.7 / 0.1    3.8 / 0.4
==========================  ===========  ===========  ===========

Shares are in % of the output noise power, the source excluded. The first
circuit's NF was 7.9 dB at ss_hot, with the booster's current at 1.2 mA
there. Constant-gm bias now holds A within 2.37 to 2.58 and the booster at
33.5 to 44.7 mS over the corners (gm_bias bench, schematic, same run), and R_D is
600 ohm against the first circuit's 400 ohm.

5. Design failures
==================

5.1 Booster set by the supply
-----------------------------

The first circuit returned the booster's load to vdd with its gate on the
input node, so its current was (vdd - V_GS,B - V_GS,CG)/R_L and moved from
1.86 to 4.77 mA between 1.62 and 1.98 V at tt. The gate is now AC-coupled
and biased from the constant-gm diode, with a cascode. The current moves
by 2.9 to 4.4% over the supply range.

5.2 Calibration that widened the spread
---------------------------------------

The quarter-scale replica had its own sink diode, quarter-size short
boosters and separate test-current sources, and the trimmed Re(Zin)
spread 43.2 to 54.1 ohm over eight seeds. The replica is now full scale,
its sink and booster share the main stage's bias, and the test currents
come from one long mirror (section 3).

5.3 Code range across the corners
---------------------------------

With the DAC on the bench's fixed reference, the CG's gm at a given code
followed temperature and process, while R_ref followed the resistor corner,
and the search railed at code 31 at the hot corners (finding R11 of the
design review). The DAC's coded outputs now copy gm_bias's constant-gm
current, and the CG was widened from 24 to 48 um to run near weak
inversion, where its gm follows that current. The sink was then cut to 20
fingers, which put the chosen codes at 10 to 21 over the corners on the
schematic.

5.4 Booster's noise at ss_hot
-----------------------------

With an 88 um booster at 28 mS, the sparam bench at ss_hot gave NF of
6.6 dB, and the booster a third of the output noise. The booster was widened
to 121 um at the same density (38.6 mS at tt) with R_L cut to 65 ohm, which
keeps A and the CG gate's headroom, and NF at ss_hot came to 6.3 dB on
the schematic.

5.5 Replica drain resistor
--------------------------

After R_D went to 600 ohm, the input_stage bench showed the replica with
the earlier 324 ohm drain resistor 5% high at mid code. The main drain's
real part at 1.6 GHz is lower than R_D because of the gain stage's input capacitance, and the
replica's resistor was set to about 440 ohm, where the error is centred
over code and corner.

5.6 Wiring of the drawn stage
-----------------------------

The first drawing put 9.2 fF from in to out, mostly the m1 strips of the
CG fingers, and 30.4 fF on the booster gate's bottom plate. The in to out
part lowers Re(Yin), because out follows in with a gain of several times
and a lagging phase. The CG's drain strips are now m1 only where they meet
the out track (4.9 fF), and the booster's coupling capacitor is two MIMs
stacked with its gate on the shared m4 plate (16.2 fF). The input_stage
testbench simulates the schematic, so the five wiring parts that move
Re(Yin) at 1.6 GHz by about 0.05 mS or more are added there as named
capacitors (cwio, cwbg, cwout, cwgin, cwgg) from Magic's extraction.

5.7 Replica against the extracted stage
---------------------------------------

The kit scales the corner shift of the threshold by an instance's total
width, so one multi-finger line and its drawn fingers took different
corners, and the replica error against the extracted core spread -3.5 to
+5.7% over three codes and five corners (``signoff sim
signoff/jialna.toml replica``). The sink, the CG, the booster and the
cascode are now written one line a finger in the stage and in the replica,
and the replica is re-centred by two sizes set together: its drain
resistor (3.75 um long, about 405 ohm) and its test source into vrep
(40.59 um against the reference's 40 um). The same bench then gave -0.9 to
+1.9%.

6. Layout
=========

The stage is drawn by layout/input_stage.py as a cell of 106.6 by 42.0 um.
From left to right it holds the coupling capacitor, the gate feed resistor,
a column of devices and the filter capacitor. The column holds, from the
bottom up, the sink row, the row of CG and booster islands, the cascode,
R_L and two rows of headers in one n-well. A p-tap ring surrounds the cell.
The input enters on m3 at the left edge and runs on m5 to the left end of
the column, where it drops to the sink and CG source tracks.

The CG and booster need separate diffusions, so they are drawn as islands
along one row in the symmetric order D B4 C2 B4 C2 B6 C2 B4 C2 B4 D, where
B and C are booster and CG fingers and D is a two-finger dummy on vss. Each
CG island has its drain on the single inner strip, which keeps the junction
on out small. The 20 sink fingers and the bias diode share one diffusion
with a dummy finger at each end, and R_L has four legs between two dummy
legs.

7. Open points
==============

The replica's fixed drain resistor cannot follow the drain capacitance
when the capacitor corner moves against the transistors, and the replica
error missed its rows at crossings of the ranges before the core was drawn
(doc/notes/crossings.rst). The real parts of the active inductor and of
the gain stage's input at 1.6 GHz enter Re(Yin), so a change to either
must be followed by the input_stage and startup testbenches at the five
corners.
