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
.sp and .noise between two 50 ohm ports. The iip3 bench is a command too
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
