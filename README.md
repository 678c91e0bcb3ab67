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

RESULTS_TABLE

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
