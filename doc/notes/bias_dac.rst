==================
Bias current DAC
==================

1. Design
=========

The bias DAC takes the 20 uA reference into a long NMOS diode and copies it
into a 100-finger PMOS diode. Every PMOS current source is a whole number of
unit fingers (w=1, l=8) of that diode, at 0.2 uA each. The three coded
outputs ``i_ai``, ``i_cg`` and ``i_rep`` each have a 55-finger base (11 uA)
and binary bits of 3, 6, 12, 24 and 48 fingers (0.6 uA an LSB), which give

    I = 11 uA + code x 0.6 uA

for code 0 to 31. ``i_gain`` and ``i_buf`` are fixed 100-finger copies
(20 uA).

Each bit is steered between its output and vss by a pair of PMOS switches,
so the source never turns off and a code step settles in a few ns. The switch
gates sit at a rail when on, so each switch acts as a cascode. The drain of
each source stays between 1.0 and 1.15 V, and the output current changes by
less than 0.1% for receiver levels from 0.5 to 0.95 V at 1.62 V (ss_cold and
ss_hot). The switch drivers pull a gate down in 26 ps and up in 480 ps (20 to
80%, tt), so every switch closes before its partner opens.

The ports are listed below.

=================  ==========================================================
Port               Function
=================  ==========================================================
iref               20 uA reference current in, into an NMOS diode
code4 to code0     code, logic levels at vdd, code4 is the MSB
i_ai, i_cg, i_rep  coded PMOS currents out, into receiver NMOS diodes
i_gain, i_buf      fixed 20 uA PMOS currents out
vdd, vss           supply
=================  ==========================================================

2. Design notes
===============

The figures of a former design below come from its block bench on the
schematic before each fix; those of the present design from the same bench
in ``signoff run signoff/jialna.toml`` of 2026-12-25, also on the schematic.

2.1 Output matching
-------------------

With 4 um unit fingers the spread between the three coded outputs reached
1.9% at code 0 over 8 mismatch samples, set by the 55-finger base source.
Doubling the length to 8 um halved the spread to 1.04%. A longer unit would
cut it further but raises the gate capacitance on the PMOS diode and the
source voltage at low supply.

2.2 Break-before-make steering
------------------------------

With one minimum inverter per bit, a rising code bit turned its dump switch
off one inverter delay before the output switch turned on. The source drain
rose towards vdd in that gap and emptied into the output when the switch
closed, which gave a 34 uA spike on ``i_cg`` and, at ff_hot, a 0.08 uA tail
that took 15 ns to fall below 0.1 LSB. Both switch gates are now driven by
inverters with a weak PMOS, so every switch closes before its partner opens,
and the step settles within 3.3 ns at every corner.

2.3 Operating point of the settling run
---------------------------------------

The code sweep alters the DC values of the code sources, and the operating
point of the following transient takes those values rather than the waveform
at time zero. The bench therefore resets the DC values to code 01111 before
the step is run.
