==========================
Crossings of the ranges
==========================

1. Runs
=======

The five corners of the limits pair slow transistors with high resistors
and capacitors and fast ones with low values, at the supply end that the
kit's corners name. The specification's ranges also allow the crossings
below, which crossings/crossings.toml adds to the design's configuration.
Slow and cold at 1.62 V is the ss_cold corner itself and is not repeated.

===================  =======  ======  =====  ==========================
Corner               Process  Supply  Temp   Resistors and capacitors
===================  =======  ======  =====  ==========================
ff_hot_1v62          ff       1.62 V  85 C   low
ss_cold_low_rc       ss       1.62 V  -40 C  low
ss_hot_low_rc        ss       1.62 V  85 C   low
ff_cold_high_rc      ff       1.98 V  -40 C  high
ff_hot_high_rc       ff       1.98 V  85 C   high
===================  =======  ======  =====  ==========================

Each block's shortest bench ran once at every crossing, with the code
sweeps of the input_stage and active_inductor benches covering codes 0, 16
and 31, and so did the whole amplifier's sparam and startup benches on the
extracted core. The run is ``make crossings`` of 2026-12-25, which calls

.. code-block:: shell

   signoff sim crossings/crossings.toml gm_bias input_stage active_inductor \
       comparator bias_dac gain_chain sparam startup \
       --corner ff_hot_1v62,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,ff_hot_high_rc \
       --samples 0 --out build/crossings

and exits 1, because rows miss there (section 3). The block figures are
schematic; the whole-amplifier figures are on the extracted core, with the
other blocks as schematics.

2. Results
==========

The table gives the figures of the design's rows at each crossing. A row
name in bold type is missed there. The inductor's figures are at code 16.

=================================  ==========  ==========  ==========  ==========  ==========
Figure (row)                       ff_hot      ss_cold     ss_hot      ff_cold     ff_hot
                                   1v62        low_rc      low_rc      high_rc     high_rc
=================================  ==========  ==========  ==========  ==========  ==========
A (**boost_factor**, 2.2 to 3)     2.32        2.29        2.16        2.72        2.70
booster supply change (%)          4.6         3.7         7.8         3.0         3.3
bias start-up                      1           1           1           1           1
replica error, code 0 (%)          -1.12       -0.37       -0.18       -1.22       **-1.55**
replica error, code 16 (%)         0.20        0.88        1.23        -1.29       **-1.65**
replica error, code 31 (%)         **1.56**    **2.25**    **2.96**    -1.23       -1.42
conductance step a code (%)        1.46        1.69        1.53        1.69        1.66
CG V_DS less V_DSAT, code 31 (V)   0.48        0.69        0.62        0.57        0.46
vdd less CG gate, code 31 (V)      0.37        0.27        0.38        0.23        0.34
boost loop phase margin (deg)      144         144         145         137         137
inductor L at 1.6 GHz (nH)         **45.7**    **43.8**    **48.0**    58.5        71.4
inductor loss at 1.6 GHz (mS)      0.38        0.43        0.28        0.21        0.18
inductor self-resonance (GHz)      **3.61**    **3.64**    **3.45**    **3.22**    **2.90**
least DAC step (uA)                0.582       0.572       0.587       0.584       0.596
gain chain at 1.6 GHz (dB)         2.95        3.70        1.87        7.99        5.89
S21, least in band (dB)            19.5        20.4        18.3        24.0        21.8
S11, greatest in band (dB)         -13.4       -15.0       -15.1       -12.6       -12.2
NF, greatest in band (dB)          6.20        4.72        6.42        4.32        6.08
input resonance (GHz)              0.90        1.05        1.02        **0.79**    **0.71**
chosen code                        24          18          19          12          13
Re(Zin) before trim (ohm)          48.3        42.6        47.3        49.5        51.8
Re(Zin) after calibration (ohm)    44.0        41.3        45.4        52.9        54.3
target, R_ref / 4 less 1.6% (ohm)  44.7        42.4        44.5        56.3        59.2
centring (%, **rin_centring**)     -1.41       -2.55       1.99        **-6.09**   **-8.31**
gain at 1.6 GHz (dB)               21.6        22.5        20.6        26.8        24.8
=================================  ==========  ==========  ==========  ==========  ==========

Re(Zin), the target and the centring come from the startup bench, the
S-parameters, NF and the resonance from the sparam bench. The comparator
decided +0.5 and -0.5 LSB correctly at every crossing, with its noise
estimate at 0.17 to 0.27 LSB. The inductor stayed inductive over the band
at codes 0, 16 and 31 at every crossing, and its least real part was
18.8 ohm.

3. Misses
=========

S21, S11, NF, K, delta, the calibration time, the quiet output and
Re(Zin) after calibration hold at every crossing. NF reaches 6.42 dB at
ss_hot_low_rc, beyond the design target of 6.2 dB in the architecture,
section 4, and Re(Zin) after calibration 41.3 ohm at ss_cold_low_rc,
0.3 ohm inside its 41 ohm target. The design rows below are missed at one
or more crossings. None of them is mended in this revision, and each
stands in signoff/pending.

- rin_centring, -6.09% at ff_cold_high_rc and -8.31% at ff_hot_high_rc.
  There the input resonance falls to 0.79 and 0.71 GHz, and the input is
  capacitive at 1.6 GHz: the sparam bench reads Zin = 54.4 - j19.5 ohm at
  ff_hot_high_rc. The replica sets the conductance, and a susceptance B
  lowers Re(Zin) below 1/G by 1/(1 + (B/G)^2); that this accounts for the
  whole error is not yet shown by a bench that holds B at zero.
- boost_factor, 2.16 at ss_hot_low_rc. The booster is partly
  velocity-saturated, so its gm follows R^-0.44 rather than 1/R, and slow
  transistors with low resistors pull A down. NF there is 6.42 dB.
- replica_error_code0, _code16 and _code31. The error reaches +2.96% at
  ss_hot_low_rc and code 31, and -1.65% at ff_hot_high_rc and code 16.
  The replica's drain resistor stands in for the real part of a drain load
  whose capacitance follows the cap corner, so the two drift apart when
  the capacitors and the transistors move against each other.
- input_resonance, 0.71 GHz at ff_hot_high_rc and 0.79 GHz at
  ff_cold_high_rc. High capacitors raise the inductor's L and the input
  capacitance together.
- ai_inductance, 43.8 nH at ss_cold_low_rc, 45.7 nH at ff_hot_1v62 and
  48.0 nH at ss_hot_low_rc, besides the fast corners of the limits; and
  ai_self_resonance, missed at every corner and crossing.
