# jialna

jialna is a wideband low-noise amplifier macro for the 0.8 to 2.4 GHz
receive path of multi-standard radio chips, on SKY130 with 1.8 V core
devices. The input is a common-gate stage whose transconductance is
multiplied by (1+A) by an AC-coupled, cascoded common-source booster, so a
small bias current gives a 50 ohm match. A constant-gm reference on
res_high_po biases the booster, so A holds over the corners. A
three-transistor gyrator-C active inductor resonates out the input
capacitance in place of a coil. A common-source gain stage with a
res_high_po load follows, and a source-follower test buffer drives 50 ohm.
At start-up a 5-bit current DAC, a full-scale replica of the input stage, an
offset-storing comparator and a successive-approximation search in
SystemVerilog calibrate the input match to an on-chip reference resistor.
The core (active inductor, input stage and gain stage) is drawn, and every
figure of the whole amplifier is simulated on its extracted layout.

## 1 Block diagram

```
 50 ohm --||--+ rf_in (pad 300 fF)
              |
              +--||-- active_inductor          input_stage            gain_stage     buffer
              |       gyrator-C, 3 MOS   +---> CG + booster     ---> CS, rhpo ---> SF ---> rf_out --||-- 50 ohm
              |              ^ i_ai      |      ^ i_cg  ^ vbn, vcas        ^ i_gain   ^ i_buf
              +--------------|-----------+      |       |                  |          |
                      +------+------------------+--+  +-+--------------+   |          |
         icode  +---> | bias_dac  5-bit            |  | gm_bias         |  |          |
         (gm_bias)    | coded: I = (11 + 0.6 code) |  | constant gm,    |  |          |
            iref ---> | x icode/20 uA; fixed: iref |--| start-up        |  |          |
                      +------+----------------^----+  +-+--------------+   |          |
                             | i_rep, i_cg    |code[4:0]| vbn, vcas         |          |
                      +------v----------------+---------v---+   +----------+---------+
                      | gm_replica, full scale             |-->| preamp x3 | latch   |<-- clk, rst_n, en
                      | shared sink diode and vbn, track   |   | jialna_cal SAR      |--> done
                      | switch, test current, R_ref        |<--| track, test, sample |
                      +------------------------------------+   +---------------------+
```

The active inductor with its coupling capacitor, the input stage and the
gain stage form lna_core, the drawn core (doc/figures/lna_core_layout.png).
The bias blocks, the replica, the comparator, the buffer and the logic are
schematic or RTL.

## 2 Results

The figures below come from the run `signoff run signoff/jialna.toml` of
2026-12-25 that ended SIGNOFF OPEN (build/signoff/jialna/report.json),
made on the final design; doc/datasheet.rst is generated from it and is the
one table of results. Every whole-amplifier figure (function, S21, S11, NF,
Re(Zin), calibration, K, delta, quiet, power) is simulated on the
extracted core, lna_core as Magic extracts it from the drawn layout, with
the bias blocks, replica, comparator, buffer and the logic's drivers as
schematics. The typical column is tt, 1.8 V and 27 C. The worst column is
the worst of the five corners of the specification's limits (tt, ss_cold,
ss_hot, ff_cold, ff_hot), or of the eight fixed-seed mismatch samples at
tt.

| Row | Limit | Typical | Worst | Where | Status |
|---|---|---|---|---|---|
| function (gain at 1.6 GHz after calibration) | at least 10 dB | 23.8 dB | 22.5 dB | ff_hot | met, extracted core |
| S21, 0.8 to 2.4 GHz | at least 10 dB | 21.3 dB | 19.4 dB | ss_hot | met, extracted core |
| S11, 0.8 to 2.4 GHz | at most -7 dB | -14.1 dB | -12.5 dB | ss_hot | met, extracted core |
| NF, 0.8 to 2.4 GHz, from .noise | at most 6.5 dB | 5.3 dB | 6.46 dB | ss_hot | met, extracted core |
| Re(Zin) at 1.6 GHz after calibration | 40 to 62 ohm | 50.1 ohm | 42.2 and 58.3 ohm | ff_cold, ss_hot | met, extracted core |
| Re(Zin), mismatch | 40 to 62 ohm | | 49.7 to 50.9 ohm | 8 samples | met, extracted core |
| calibration time after en | at most 2 us | 1.78 us | 1.78 us | every corner | met, extracted core |
| Rollett K, 10 MHz to 10 GHz | above 1 | | 1230 | ff_cold | met, extracted core |
| abs(delta), 10 MHz to 10 GHz | below 1 | | 0.953 | ff_cold | met, extracted core |
| quiet output after calibration | at most 1 mV | | 8 uV | ss_cold | met, extracted core |
| power, typical | at most 26 mW | 23.2 mW | | | met, extracted core |
| IIP3, typical (stretch) | at least -12 dBm | -18.7 dBm | | | missed, extracted core |
| S11 (stretch) | at most -10 dB | -14.1 dB | -12.5 dB | ss_hot | met, extracted core |
| core gain, drawn core alone (`signoff run signoff/lna_core.toml`) | at least 10 dB | 28.2 dB | 26.4 dB | ff_hot | met, extracted core |

The calibration at each corner is listed below, from the startup bench of
the same run on the extracted core, with Re(Zin) from a 1 mV tone at
1.6 GHz. The target is the one that the corner's own R_ref sets, measured
in the same run. The centring row's 3% is missed at ss_cold and stands in
signoff/pending.

| Corner | Code | Re(Zin) before trim (code 10000) | Re(Zin) after trim | Target | Error |
|---|---|---|---|---|---|
| tt | 01101 (13) | 47.7 ohm | 50.1 ohm | 50.7 ohm | -1.17% |
| ss_cold | 01100 (12) | 50.6 ohm | 54.4 ohm | 56.2 ohm | -3.19% |
| ss_hot | 01011 (11) | 53.5 ohm | 58.3 ohm | 59.0 ohm | -1.22% |
| ff_cold | 10010 (18) | 43.4 ohm | 42.2 ohm | 42.5 ohm | -0.66% |
| ff_hot | 10100 (20) | 46.0 ohm | 43.7 ohm | 44.7 ohm | -2.05% |

The trimmed Re(Zin) follows R_ref, a res_high_po resistor on the die, so
over the corners of the same run it spans 42.2 to 58.3 ohm against 43.4 to
53.5 ohm before trim (startup bench, extracted core). At the supply and
temperature at which it runs, the calibration removes the spread of the
transistors and of mismatch about the corner's own target, not the sheet
resistance's (datasheet, section 1). The code is then held, and the
calibration must be run again after the supply or temperature moves
(datasheet, section 2).

Over the eight mismatch samples at tt the trimmed Re(Zin) has a sigma over
mean of 0.94% (limit 2%) with codes 10 steps or more from either end, and
the untrimmed value spreads 45.9 to 48.0 ohm. The gain over eight seeds at
ss_cold and ss_hot is at least 22.6 dB, and the input resonance lies at
0.81 to 1.03 GHz. At ss_cold the same eight seeds keep a sigma over mean of
2.10% after trim against 2.56% before it (signoff/pending). These are extracted-core figures of the same run. The
block rows of that run are schematic, from the block testbenches: the
replica's error against the main stage is -1.2 to +1.3% at codes 0, 16 and
31 (limit 1.5%), with the drawn stage's wiring added to the bench; the
comparator's decision noise is at most 0.25 LSB (an estimate from .noise
with kT/C, limit a third of an LSB).

The drawn core is 29,159 um² (335 x 87 um with its bias stubs) and passes DRC in the kit's
KLayout deck and in Magic, and LVS in netgen, in `signoff run
signoff/lna_core.toml`, which ended SIGNOFF PASS on the same design.
Magic extracts 1632 fF of wiring. The layout, its design failures and the
drawn inductor's own figures are in doc/notes/layout.rst and
doc/notes/active_inductor.rst, section 6. Rows missed,
each with its best figure, are in signoff/pending. At the crossings of the
ranges (`make crossings` of 2026-12-25, doc/notes/crossings.rst) the
binding rows hold, but the centring misses at the two crossings of fast
transistors with high resistors and capacitors (-6.1% and -8.3%), and NF
reaches 6.42 dB at ss_hot_low_rc; both are in signoff/pending.

In the same run, the model (doc/notes/model.rst), fitted to block runs at
each corner, agrees with the transistor path on the extracted core within
0.19 dB on S21 at 1.6 GHz at the five corners (row model_agreement, limit
1 dB). Its calibration yield over 200 fixed seeds, a model figure of
`make model SEEDS=200` (doc/model/yield.rst), holds Re(Zin) within 40 to 62 ohm, S21, S11, NF and
the code margin in every seed at every corner, and misses the centring
row's 3% in 12% of the seeds at ss_cold and in under 2% at ff_cold and
ff_hot, both listed in signoff/pending. The calibration logic passes its
testbench in Icarus and Verilator and its reset test with no unknown
output (doc/notes/logic.rst), as RTL in the same run. Routed by the kit's
OpenROAD flow on sky130_fd_sc_hd (the routed layout of the run's flow
bench), it has no violation, 4.97 ns of setup slack at the slow corner and
0.17 ns of hold slack at the fast corner with a 5% derate (4.83 ns of setup
slack at the fast corner and 0.66 ns of hold slack at the slow one, rows
flow_setup_fast and flow_hold_slow), and draws 69.7 uW at the fast corner
(doc/notes/flow.rst). The datasheet,
doc/datasheet.rst, lists every row at every corner with its source.

## 3 Use

The project needs these tools on the path: ngspice 45 with its XSPICE
ivlng plug-in, Icarus Verilog, Verilator 5, Yosys and OpenROAD with
OpenROAD-flow-scripts under FLOW_HOME, Python 3.11 with the packages of
requirements.txt, Magic, netgen and KLayout with the SKY130 kit under
PDK_ROOT, and `signoff`, the sign-off command of this workplace. `signoff` judges every figure against the
specification's limits. Its last line is the verdict, and only
SIGNOFF PASS is signed off.

Set-up and the main job, on a fresh clone:

```
python3 -m pip install -r requirements.txt
make sim CORNER=ss VDD=1.62 TEMP=-40
```

`make sim` builds the logic and draws the core itself, calibrates the
whole amplifier on Magic's extraction of the core and runs .sp and .noise
at the chosen code and at code 10000. It ends with one line, for example

```
sim ss_cold, 1.62 V, -40 C, extracted core: code 01100 (12), Re(Zin) at 1.6 GHz from S11 (sparam bench) 50.6 ohm before trim (code 10000), 54.4 ohm after; S21 21.7 dB, S11 -13.6 dB and NF 4.51 dB at their worst over 0.8 to 2.4 GHz; K at least 4.84e+03
```

`make cal CORNER=ff TEMP=85` runs the start-up transient with the logic
and ends with the same kind of line, whose Re(Zin) comes from a 1 mV tone
at 1.6 GHz on the startup bench. At the same code the two benches give
Re(Zin) within 0.04 ohm of each other at the five corners, and the
rin_method bench holds both methods to a known resistor and capacitor
within 0.2 ohm (doc/notes/benches.rst). CORNER takes a process letter (tt, ss or ff) or
one of the five named corners of the limits (tt, ss_cold, ss_hot, ff_cold,
ff_hot). A letter picks the named corner of that process nearest TEMP (the
cold one without TEMP), and VDD and TEMP then move its conditions. The
summary line names the corner, supply and temperature that ran and whether
the core was extracted. A CORNER that is not one of these, a VDD outside
1.62 to 1.98 V, a TEMP outside -40 to 85 C, or a SEEDS or JOBS of `make
model` that is not a positive whole number stops make with one line before
anything is built or simulated. So does CORNER, VDD or TEMP given to any
target but sim and cal, or SEEDS or JOBS given to any but model, since the
target would ignore it. For example

```
Makefile:33: *** VDD=3 is outside the specification's range of 1.62 to 1.98 V.  Stop.
```

`signoff sim` judges every row of the bench at that condition and prints a
miss where a row does not apply there: the power row holds at tt only, so
at ff_hot it prints "power, missed" and `signoff sim` itself exits 1. The
make targets exit non-zero only when the simulation failed, which is when
the summary line cannot be printed. signoff's own row lines read "on the
schematic" for every row of this configuration, also where the core ran
from its extraction (listed in signoff/pending as a fault of the tool), so
the summary line and the datasheet's Source column give the source.
`make help` lists the targets.

Tests:

```
make test
```

The table below lists the make targets.

| Target | Runs |
|---|---|
| `make sim CORNER=ss VDD=1.62 TEMP=-40` | the whole amplifier at transistor level on the extracted core, one run with no mismatch samples: calibration, then S-parameters, .noise and Rollett K at the chosen code and at code 10000 |
| `make cal CORNER=ff TEMP=85` | the start-up transient with the logic on the extracted core, one run with no mismatch samples |
| `make help` | lists the targets |
| `make iip3` | the two-tone test at tt on the extracted core after calibration, ending with one line: the intercept at rf_out and at the gain stage's output, with the fitted slopes |
| `make crossings` | each block's shortest bench and the whole amplifier's sparam and startup benches at the crossings of the ranges (doc/notes/crossings.rst), outside CI, about 3 minutes on 8 cores; it exits 1 while a row misses there, as rows do now (signoff/pending) |
| `make test` | pytest of the measurement code, the model and the datasheet generator, the logic's testbench in Icarus and Verilator, and its reset test in Icarus |
| `make signoff` | `signoff run signoff/jialna.toml`, every row at every corner |
| `make gmid` | regenerates the gm/ID tables in gmid/ from ngspice (about 2 minutes) |
| `make cases` | regenerates the generated test cases in tests/cases/ |
| `make layout` | draws lna_core with gdstk into build/layout/lna_core.gds and writes doc/figures/lna_core_layout.png |
| `make extract` | Magic's extraction of the drawn core (build/extracted/lna_core.spice), then the sparam and startup benches at tt on it, each ending with its summary line |
| `signoff run signoff/lna_core.toml` | DRC in KLayout and Magic, LVS, extraction, the core bench at every corner and the planted layout fault |
| `make model SEEDS=200` | the model bench and the comparator at the five corners, the mismatch, comparator and latch benches with 30 samples at tt, then the calibration yield sweep, written to doc/model/ and doc/figures/model_yield_rin.png (6.5 minutes with JOBS=6 on 8 cores, on 2026-12-25) |
| `make datasheet` | doc/datasheet.rst and its plots from the last `make signoff` and the last `make model` |
| `python3 flow/run.py` | the OpenROAD flow of the calibration logic into build/flow/, as the sign-off bench flow runs it |

## 4 Repository

| Folder | Contents |
|---|---|
| circuit/ | the nine leaf cells and the two levels above them, hand-written SPICE (bias_dac.spice is typed out by circuit/bias_dac.py) |
| layout/ | the gdstk scripts of the drawn core: one a block, lna_core.py above them, devices.py for the shapes |
| logic/ | the calibration logic, its d_cosim wrapper and subcircuit |
| flow/ | the OpenROAD flow of the logic: its script, configuration and constraints |
| bench/ | ngspice testbenches, the model's block deck and the logic's testbenches |
| jialna/ | Python measurement code, the model, its fit and yield sweep, and the datasheet generator |
| model/ | the configuration that adds the sampled runs of the yield sweep |
| gmid/ | gm/ID table generator and its generated tables |
| signoff/ | sign-off configuration, the specification's limits and the pending list |
| crossings/ | the configuration that adds the crossings of the ranges |
| doc/ | the datasheet, design review, design notes, the yield sweep's result (doc/model) and the plots (doc/figures, written by `make layout`, `make model` and `make datasheet`) |
| tests/ | pytest, with generated cases in tests/cases/ and the planted faults' patches in tests/faults/ |
