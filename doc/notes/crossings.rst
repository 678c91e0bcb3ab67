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
and 31. The whole amplifier's sparam bench ran too. The commands were

.. code-block:: shell

   signoff sim crossings/crossings.toml gm_bias comparator bias_dac gain_chain \
       --corner ff_hot_1v62,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,ff_hot_high_rc \
       --samples 0 --out build/crossings_a
   signoff sim crossings/crossings.toml input_stage active_inductor sparam \
       --corner ff_hot_1v62,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,ff_hot_high_rc \
       --samples 0 --out build/crossings_b

``make crossings`` runs the block benches of both in one call. Every figure
below is schematic.

2. Results
==========

The table gives the figures of the design's rows at each crossing. A row
name in bold type is missed there.

=================================  ==========  ==========  ==========  ==========  ==========
Figure (row)                       ff_hot      ss_cold     ss_hot      ff_cold     ff_hot
                                   1v62        low_rc      low_rc      high_rc     high_rc
=================================  ==========  ==========  ==========  ==========  ==========
A (**boost_factor**, 2.2 to 3)     2.31        2.30        2.17        2.69        2.68
booster supply change (%)          4.5         3.7         7.9         3.0         3.3
bias start-up                      1           1           1           1           1
replica error, code 0 (%)          -0.77       -0.03       0.24        -1.41       -1.71
replica error, code 16 (%)         0.29        1.04        1.45        -1.55       -1.94
replica error, code 31 (%)         1.43        2.28        3.00        -1.57       -1.85
conductance step a code (%)        1.49        1.64        1.50        1.73        1.68
CG V_DS less V_DSAT, code 31 (V)   0.48        0.69        0.61        0.57        0.46
vdd less CG gate, code 31 (V)      0.37        0.28        0.39        0.22        0.33
boost loop phase margin (deg)      142         141         143         133         135
inductor L at 1.6 GHz (nH)         49.8        47.3        52.1        64.3        77.7
inductor loss at 1.6 GHz (mS)      0.25        0.30        0.18        0.12        0.11
inductor self-resonance (GHz)      3.27        3.32        3.14        2.90        2.62
least DAC step (uA)                0.582       0.572       0.587       0.584       0.596
gain chain at 1.6 GHz (dB)         2.80        3.56        1.71        7.77        5.64
S21, least in band (dB)            19.6        20.6        18.4        24.2        22.1
S11, greatest in band (dB)         -14.5       -16.3       -16.7       -14.0       -13.6
NF, greatest in band (dB)          5.85        4.35        6.01        4.22        5.92
input resonance (GHz)              0.91        1.08        1.03        0.81        0.74
Re(Zin) after calibration (ohm)    44.6        41.7        45.6        54.4        55.5
chosen code                        25          16          18          13          14
=================================  ==========  ==========  ==========  ==========  ==========

The comparator decided +0.5 and -0.5 LSB correctly at every crossing, with
its noise estimate at 0.19 to 0.28 LSB. The inductor stayed inductive over
the band at codes 0, 16 and 31 at every crossing, and its least real part
was 18.8 ohm.

3. Misses
=========

The binding rows of the whole amplifier (S21, S11, NF, K, delta) and
Re(Zin) after calibration hold at every crossing. The design rows below are
missed at one or more crossings. None of them is mended in this revision,
and each stands in signoff/pending.

- boost_factor, 2.17 at ss_hot_low_rc. The booster is partly
  velocity-saturated, so its gm follows R^-0.44 rather than 1/R, and slow
  transistors with low resistors pull A down. NF there is 6.0 dB.
- replica_error_code16 and _code31. The error reaches 3.0% at ss_hot_low_rc
  and code 31, and -1.9% at ff_hot_high_rc and code 16. The replica's drain
  resistor stands in for the real part of a drain load whose capacitance
  follows the cap corner, so the two drift apart when the capacitors and
  the transistors move against each other. Re(Zin) after calibration stays
  inside 40 to 62 ohm there.
- input_resonance, 0.74 GHz at ff_hot_high_rc. High capacitors raise the
  inductor's L and the input capacitance together.
- ai_inductance, 47.3 nH at ss_cold_low_rc and 49.8 nH at ff_hot_1v62,
  already missed at the fast corners of the limits.
