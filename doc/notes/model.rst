===========================
Model and calibration yield
===========================

1. Design
=========

The model (jialna/model.py) computes the input admittance, S11, S21 and the
noise factor of the amplifier at any of the 32 codes from equivalent
circuits of its blocks. The source is 50 ohm behind the port's 47 pF with
the 300 fF pad on the input node, as on the S-parameter bench. The node
holds three admittances in parallel (A gm-boosted common-gate
current-reused UWB LNA with active-inductor input matching, section
III.A.1):

- the active inductor, a gyrator of inductance L with series loss r_s, in
  parallel with its port capacitance C_p and loss R_p (the same paper,
  section II.B), behind its coupling capacitor and the series part of the
  phase advance;
- the boosted common-gate stage, whose conductance is (1+A)·gm (section
  II.A), written as G_B·(1 + jf/f_z)/(1 + jf/f_p) + jωC_in so that the
  booster loop's zero and pole carry G_B across the band;
- the pad.

The input stage's gain to the CG drain has two poles, and the gain stage
with the buffer into the 50 ohm port is an inverting gain with two poles
and the output coupling's high-pass corner. S21 is twice the port voltage
over the source's EMF.

Noise is referred to the input node as currents: the source's, the
inductor's short-circuit noise current, and the input stage as a
noiseless two-port behind a noise current i and a noise voltage v with
their correlation, whose equivalent current depends on the admittance that
the stage sees (source, pad and inductor). The gain chain's input-referred
noise voltage is carried back through the stage's gain and the node's
admittance. The noise factor is taken against a 290 K source.

The calibration search is the one in logic/jialna_cal.sv. Each bit is
tried high and kept where the replica's test step is the larger, so the
search ends where the replica's conductance meets R_ref's. The model
takes the replica's and the reference's settled steps from the block run
and adds three draws: the replica's error against the main stage (a
relative error of its conductance), the comparator's residual offset, and
one decision-noise draw a bit.

2. Parameters
=============

A command bench, ``model`` (jialna/model_run.py), runs
bench/model_blocks.sp at the corner through the corner's models and
cells, fits the parameters (jialna/model_fit.py) and writes them to
parameters.json in its run folder. The block deck reads the three drawn
blocks as schematics, with the input stage's drawn wiring added as on the
input_stage bench, and gives each block a constant-gm reference and DAC of
its own. The runs are listed below.

===================================  =====================================================
Run                                  Parameters
===================================  =====================================================
inductor, AC at 32 codes             L, r_s, C_p, R_p, coupling C and series R (least
                                     squares on Z from 0.4 to 3 GHz)
input stage loaded by the gain       G_B, f_z, f_p, C_in, and the gain to the CG drain
stage and buffer, AC at 32 codes     with its two poles; A read at the CG gate
gain stage and buffer into 50 ohm    gain, two poles, high-pass corner; input noise
inductor .noise, codes 0, 16, 31     short-circuit noise current
input stage .noise, codes 0, 16, 31  i, v and their correlation from four source
                                     admittances (25, 50, 100 ohm, 50 ohm with 1 pF)
replica transient, codes 0, 8, 16,   settled test steps of the replica and of R_ref,
24, 31                               R_ref at 1 kHz
===================================  =====================================================

Noise sources and replica steps between the simulated codes are
interpolated linearly in code. The bench then runs the model's search
without draws, simulates the whole path on transistors at that code
(bench/sparam_measure.sp, extracted core) and prints s21_error_db at
1.6 GHz, the row model_agreement. Nothing is kept between runs.

3. Agreement with the transistors
=================================

The model bench compares the model's S21 at 1.6 GHz with the whole path on
the extracted core at the same code, at every corner (row
model_agreement). The model's blocks are schematics, so its Re(Zin) reads
1.5 to 2.9% above the extracted core at the same code (``make model
SEEDS=200``, model bench). About a third of that is the capacitance that
the drawn inductor adds at its port, and the rest is the other wiring of
the extraction. The figures at each corner are in the datasheet.

4. Calibration yield
====================

``make model SEEDS=200`` runs the model bench and the comparator bench at
the five corners, then the mismatch, comparator and latch benches with 30
samples at tt through model/yield.toml, then the sweep
(jialna/yield_sweep.py), which writes doc/model/yield.json,
doc/model/yield.rst and doc/figures/model_yield_rin.png. Its draws use:

- the replica's error against the main stage, from the mismatch runs'
  sigmas of the sink (weighted by the slope of ln G against ln I that the
  model's codes give), the CG, the booster and R_L (weighted by
  A/(1+A)), the test sources and R_ref;
- the comparator's residual offset, the preamp's output after storage
  referred to its input, with the latch's offset divided by the preamp's
  gain at the strobe of each corner;
- the decision noise, the comparator bench's .noise estimate at each
  corner.

The results are in doc/model/yield.rst. Because the model's Re(Zin) sits
above the extracted core's, its search without draws centres above the
transistor startup bench at ss_cold.

5. Design failures and findings
===============================

5.1 A physical split of the boosted admittance
----------------------------------------------

The first fit wrote the stage as (gm + jωC_gs)·(1 + A) + jωC_0 with A read
at the CG gate. Re(Yin) rises 7% from 0.2 to 3 GHz while Re(1+A) falls, so
the least squares fit gave a negative gm and a negative C_0. The booster
loop's zero and pole on G_B fit within 0.7% over the band and within 0.1%
at 1.6 GHz.

5.2 A wrong decision voided the comparator run
----------------------------------------------

In the first 30 comparator samples at tt, sample 25 decided +0.5 LSB
wrongly, and the decision time that follows had no crossing to measure,
so ngspice's failed measure voided the run instead of reporting the miss.
The decision time is now measured only after right decisions, so the
decision rows report such a sample as a miss.

5.3 Sample 25's small step came from the bench
----------------------------------------------

Sample 25's wrong decision was first laid on the DAC's unit currents. It
came from the comparator bench, which read the step for one code from two
independently mismatched copies of the replica (doc/notes/comparator.rst,
section 3.6). With one replica the step from code 16 to 17 has a sigma of
4.0% of itself over make model's 30 comparator samples at tt. The sweep
draws no mismatch of the DAC's unit currents, so its steps are even; this
stands in signoff/pending.
