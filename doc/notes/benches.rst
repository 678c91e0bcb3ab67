================
Testbench notes
================

1 Design
========

The startup bench is a plain deck whose post script turns the written
waveforms into figures. The sparam bench is a command,
``python3 -m jialna.sparam_run``, that runs two decks under the corner's
models and cells: bench/sparam_cal.sp calibrates the whole macro with its
logic in a transient and prints the chosen code, and
bench/sparam_measure.sp sets that code on a copy of the analog path and runs
.sp and .noise between two 50 ohm ports. A wide sweep of 40 points a decade
from 10 MHz to 10 GHz gives K, delta and the input resonance. A band sweep
in 50 MHz steps from 0.8 to 2.4 GHz gives S21, S11 and Re(Zin), so both
edges and 1.6 GHz are samples, and the post script fails where one is
missing.

The startup bench reads Re(Zin) as mean(v*i)/mean(i^2) over 16 periods of
a 1 mV EMF tone at 1.6 GHz, from the source current and the voltage ahead of
the 47 pF coupling capacitor. Its events are listed below.

=================  ==========================================================
Time               Event
=================  ==========================================================
0 to 21 ns         reset, code 10000 from the logic's first event
940 ns             tone 1 on
950 to 960 ns      Re(Zin) before trim (rin_untrimmed_ohm)
1 us               en rises
about 2.78 us      done rises, quiet window and power start
3.1 us             tone 2 on
3.11 to 3.12 us    gain and Re(Zin) after calibration
=================  ==========================================================

The step is at most 2 ns while no tone is on. Inside the two windows an
isolated source (bpace) holds it near 15 ps, since the trapezoidal rule
warps every reactance and moves Re(Zin) by the square of the step. The
deck saves only the nodes that the figures read and solves with KLU.

One startup run on the extracted core, one thread, ``signoff sim
signoff/jialna.toml startup --samples 0 -j 1`` on the same machine, took
the CPU time below before and after these changes (user time from
``/usr/bin/time``). The deck before them is the one of commit abfd97a.

=========  ==========  ==========  ========
Corner     Before (s)  After (s)   Ratio
=========  ==========  ==========  ========
tt         218         50          4.3
ss_cold    173         58          3.0
ss_hot     155         57          2.7
ff_cold    154         57          2.7
ff_hot     150         66          2.3
=========  ==========  ==========  ========

The code is the same at every corner. With the old 10 mV tone the faster
deck reproduces the old figures (tt: gain 23.662 against 23.659 dB,
Re(Zin) after trim 50.370 against 50.368 ohm; ss_cold: 24.462 against
24.446 dB, 55.01 against 54.98 ohm), so the speed alone moves no figure
by more than 0.02 dB or 0.06%. The gain and Re(Zin) that the bench now
reports differ from the old ones by the method's error, section 2.8.

The rin_method bench holds both methods to a known answer. Three copies of a
kit network (res_high_po of about 51 ohm, a MIM of about 117 fF and the
300 fF pad) are read as the startup bench reads the macro, as the sparam
bench does, and by an AC current drive, and each method must lie within
0.2 ohm of the AC value at every corner.

The startup_ramp bench is a command too
(``python3 -m jialna.startup_ramp_run``). It runs bench/startup_ramp.sp
twice under one header, so both runs draw the same mismatch. In the first,
vdd and iref ramp from zero in 1 us and en rises once. In the second, the
supply starts settled and en rises twice, since the operating point leaves
the idle replica in a state that no powered die has (calibration loop note,
section 3). code_shift is the distance between the code after power-up and
the settled die's second code. en follows the ramp by the row's en_wait, or
by ``--at en_wait=`` of ``signoff sim``.

The iip3 bench is a command too
(``python3 -m jialna.iip3_run``). It takes the code from the same
calibration deck and sweeps two tones at 1.58 and 1.62 GHz from -50 to
-30 dBm a tone in bench/iip3.sp. Lines of slope exactly 1 and 3 are fitted
over the longest run of levels where every step keeps the fundamental
within 0.95 to 1.05 and the third-order product within 2.85 to 3.15, and
the intercept is where they cross, on the worse side. The bench fails when
no such run exists.

2 Failures met
==============

2.1 Second analysis after co-simulation
---------------------------------------

A single sparam deck that ran .sp after the calibration transient stopped
with "This VVP simulation has already run and can not be reused", because
the Icarus co-simulation starts again for every analysis. The calibration
and the small-signal runs were therefore split into two decks.
A second transient after ``alterparam`` and ``reset`` fails the same way
(the d_cosim instance reports 4/0 inputs and 11/0 outputs), so the
startup_ramp bench runs its two supplies as two ngspice runs.

2.2 Comparison operators in control blocks
------------------------------------------

ngspice reads ``>`` in a control-block expression as an output redirect
("ambiguous output redirect"). The decks use ``gt`` instead.

2.3 Decisions set by the time step
----------------------------------

With the default reltol the comparator's near-tie decisions changed with the
time step, and the startup run chose code 31 at tt. Every deck that holds the
comparator sets ``.option reltol=1e-4``, under which the decisions hold from
20 ps to 1 ns steps.

2.4 Self-resonance measure at the slow corners
----------------------------------------------

At ss_cold and ss_hot the active inductor is capacitive over the whole sweep,
so a ``meas ... when`` on Im(Z) failed and voided the bench's other figures.
The self-resonance is now searched in a control loop, which reports 0 where
the cell is never inductive and the sweep's top where it stays inductive.

2.5 Tian probe copies on the bias of the stage under test
---------------------------------------------------------

The two boost-loop copies of the input_stage bench first took vbn and vcas
from the same gm_bias as the stage under test, and their DACs followed the
swept code bit 4. The probes' AC drive then reached the stage under test
through the shared bias nets, and the input conductance fell by 2% from code
15 to code 16, so the conductance step read negative. Each copy now has a
constant-gm reference and a DAC of its own at code 16.

2.6 Plot names after a reset
----------------------------

The comparator bench measures the replica's step and LSB in a first
transient, sets the drive's parameters with alterparam and reloads the
circuit with reset. After the reset ngspice numbered the later plots on
(ac2 in place of ac1), so names such as ac1.preamp_gain failed. The bench
now keeps every figure in a variable as soon as its analysis ends.

2.7 R_ref from the startup run
------------------------------

The startup bench measures R_ref from the voltage on vref and the current
of its steering switch, so the centring target comes from the same run.
The switch current overshoots at every edge, and a window taken from 90% of
the largest current held only those spikes. The post script now takes the
median over the samples within 2% of the current's median level.

2.8 Two Re(Zin) at one code
---------------------------

At ss_cold and code 01100 the sparam bench gave Re(Zin) 50.6 ohm before
trim and 54.4 ohm after, the startup bench 51.6 and 55.0 ohm (extracted
core, ``signoff run signoff/jialna.toml`` of 2026-12-24, before the change
below). The
rin_method bench, a kit network read by both methods against an AC
current drive, showed both methods right to 0.02 ohm on a linear load, so
the difference came from the macro under the old tone. Three causes were
measured on the extracted core with ``signoff sim signoff/jialna.toml
startup --corner tt`` and ``--corner ss_cold``, each with decks that differ
in it:

- The 10 mV tone compressed the input stage. At the same code, Re(Zin)
  after trim read 0.27 ohm high at tt and 0.61 ohm high at ss_cold, and
  the gain 0.15 and 0.26 dB low, against a 1 mV tone.
- Re(Zin) before trim was read 230 ns after reset, before the boost loop
  had settled at code 10000 (a time constant of about 180 ns at the slow
  corners). Read at 950 ns it is 0.29 ohm lower at tt and 0.48 ohm lower
  at ss_cold.
- With a 1 mV tone alone the median step in the windows grows from about
  15 to 25 ps (up to 48 ps), and the trapezoidal rule then read Re(Zin)
  0.03 ohm low at tt and 0.17 ohm low at ss_cold, and the gain up to
  0.12 dB low.

The tone is now 1 mV, en rises at 1 us and the untrimmed window is 950 to
960 ns, and bpace holds the step near 15 ps in both windows. At the five
corners of the run ``signoff run signoff/jialna.toml`` of 2026-12-25
(extracted core) the two benches agree within 0.04 ohm on Re(Zin) before and
after trim at the same code, and the startup gain lies within 0.04 dB of
S21 at 1.6 GHz. The rows take Re(Zin) from the startup bench, which runs
the calibration itself; the sparam bench prints the same figure.

2.9 Settled start of the power-up bench
---------------------------------------

The first startup_ramp bench judged the search after power-up against the
first search on a settled supply, as the startup bench runs it. At ss_cold
the shift then read one code at every wait from 1.2 to 10 us, with i_cg
equal in both runs at the en edge. The two runs differed in the idle
replica's floating nodes, which the operating point sets and a powered die
never reaches, and the second search of the settled die lands on the
power-up code. The bench now raises en twice on the settled supply and
judges against the second search (calibration loop note, section 3).
