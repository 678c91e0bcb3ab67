# jialna

jialna is a wideband low-noise amplifier macro for the 0.8 to 2.4 GHz
receive path of multi-standard radio chips, on SKY130 with 1.8 V core
devices. The input is a common-gate stage whose transconductance is
multiplied by (1+A) by a common-source booster, so a small bias current
gives a 50 ohm match. A three-transistor gyrator-C active inductor
resonates out the input capacitance in place of a coil. A common-source
gain stage with a res_high_po load follows, and a source-follower test
buffer drives 50 ohm. At start-up a 5-bit current DAC, a 1/4-scale
replica of the input stage, a comparator and a successive-approximation
search in SystemVerilog calibrate the input match.

## 1 Block diagram

```
 50 ohm --||--+ rf_in (pad 300 fF)
              |
              +--||-- active_inductor          input_stage        gain_stage     buffer
              |       gyrator-C, 3 MOS   +---> CG + booster  ---> CS, rhpo ---> SF ---> rf_out --||-- 50 ohm
              |              ^ i_ai      |           ^ i_cg            ^ i_gain   ^ i_buf
              +--------------|-----------+           |                 |          |
                      +------+-----------------------+-----------------+----------+--+
            iref ---> | bias_dac  5-bit, I = I_base + code x I_lsb                    |
                      +------+----------------------------------------------^--------+
                             | i_rep                                        | code[4:0]
                      +------v---------------+   +-----------+   +----------+---------+
                      | gm_replica 1/4       |-->| preamp    |-->| strongarm | jialna_cal |<-- clk, rst_n, en
                      | test current, R_ref  |   | offset    |   | latch     | SAR logic  |--> done
                      +----------------------+   +-----------+   +-----------+-----------+
```

## 2 Results

Every figure below is from the schematic, taken from the run
`signoff run signoff/jialna.toml` of 2026-12-23 that ended SIGNOFF OPEN
(build/signoff/jialna/report.json). The typical column is tt, 1.8 V and
27 C. The worst column is the worst of the five corners of the
specification's limits (tt, ss_cold, ss_hot, ff_cold, ff_hot), or of the
eight fixed-seed mismatch samples at tt.

| Row | Limit | Typical | Worst | Where | Status |
|---|---|---|---|---|---|
| function (gain at 1.6 GHz after calibration) | at least 10 dB | 21.7 dB | 18.9 dB | ss_hot | met |
| S21, 0.8 to 2.4 GHz | at least 10 dB | 19.8 dB | 16.4 dB | ss_hot | met |
| S11, 0.8 to 2.4 GHz | at most -7 dB | -13.1 dB | -10.9 dB | ss_hot | met |
| NF, 0.8 to 2.4 GHz, from .noise | at most 6.5 dB | 5.5 dB | 7.9 dB | ss_hot | missed at ss_hot and ff_hot |
| Re(Zin) at 1.6 GHz after calibration | 40 to 62 ohm | 47.2 ohm | 40.6 ohm | ff_cold | met |
| Re(Zin), mismatch | 40 to 62 ohm | | 43.2 to 54.1 ohm | 8 samples | met |
| Re(Zin) before calibration, code 10000 | reported | 48.8 ohm | 40.7 to 63.3 ohm | corners | reported |
| calibration time after en | at most 2 us | 1.63 us | 1.63 us | every corner | met |
| Rollett K, 10 MHz to 10 GHz | above 1 | 4961 | 3439 | ff_hot | met |
| abs(delta), 10 MHz to 10 GHz | below 1 | 0.945 | 0.953 | ff_cold | met |
| quiet output after calibration | at most 1 mV | 0.25 mV | 0.36 mV | ss_cold | met |
| power, typical | at most 26 mW | 19.9 mW | | | met |
| IIP3, typical (stretch) | at least -12 dBm | -17.4 dBm | | | missed |
| S11 (stretch) | at most -10 dB | -13.1 dB | -10.9 dB | ss_hot | met |

The model, the logic's Verilator and reset benches, its OpenROAD flow,
the layout and the datasheet are not built yet. signoff/pending lists
them with every unmet row and its best figure. CI took 70 s of wall
time on 8 cores for that run.

## 3 Use

The project needs these tools on the path: ngspice 45 with its XSPICE
ivlng plug-in, Icarus Verilog, Python 3.11 and `signoff`, the sign-off
command of this workplace. `signoff` judges every figure against the
specification's limits. Its last line is the verdict, and only
SIGNOFF PASS is signed off.

Set-up and the main job:

```
python3 -m pip install -r requirements.txt
make sim CORNER=ss VDD=1.62 TEMP=-40
```

Tests:

```
make test
```

The table below lists the make targets.

| Target | Runs |
|---|---|
| `make sim CORNER=ss VDD=1.62 TEMP=-40` | the whole amplifier at transistor level: calibration, then S-parameters, .noise and Rollett K |
| `make cal CORNER=ff TEMP=85` | the start-up transient, printing the chosen code and Re(Zin) |
| `make iip3` | the two-tone test at typical |
| `make test` | pytest of the measurement code and the Icarus testbench of the logic |
| `make signoff` | `signoff run signoff/jialna.toml`, every row at every corner |
| `make gmid` | regenerates the gm/ID tables in gmid/ from ngspice (about 2 minutes) |
| `make cases` | regenerates the generated test cases in tests/cases/ |
| `make layout`, `make extract`, `make model`, `make datasheet` | not built yet, exit non-zero |

## 4 Repository

| Folder | Contents |
|---|---|
| circuit/ | the eight leaf cells and the two levels above them, hand-written SPICE |
| logic/ | the calibration logic, its d_cosim wrapper and subcircuit |
| bench/ | ngspice testbenches and the logic testbench |
| jialna/ | Python measurement code |
| gmid/ | gm/ID table generator and its generated tables |
| signoff/ | sign-off configuration, the specification's limits and the pending list |
| doc/ | design review and design notes |
| tests/ | pytest, with generated cases in tests/cases/ |
