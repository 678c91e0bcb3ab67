=============
Design review
=============

1. Findings
===========

The architecture was reviewed before design work by reading and hand
calculation. The table below keeps each finding with its failing case,
its severity, the fix taken and the bench and figure that cover it. A
figure marked open is printed by its bench but not yet held by a row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A test current comparable to the replica's bias cuts its CG off or
       drives it far from its small-signal point, so the chord conductance
       misses (1+A)gm by up to 13%.
     - high
     - The test current is 0.2 of the replica's own sink current, so the
       step stays small and its ratio to the bias holds over the code.
     - input_stage: rep_error_pct_code0, _code16, _code31
   * - R2
     - The comparator sees the replica node and the reference at their
       absolute levels, 0.4 V apart, so every decision has one sign.
     - high
     - The preamp stores both levels and its own offset while sample is
       high, then sees only the two steps. The latch works at a mid-rail
       common mode.
     - comparator: cmp_pos_correct, cmp_neg_correct; startup: code
   * - R3
     - A grounded gyrator-C pins the input node at DC, so the CG current
       follows V_G - V_in instead of the DAC.
     - high
     - The inductor is coupled to the input node through a MIM capacitor,
       and a DAC-mirrored sink sets the CG current.
     - input_stage: vin_main_v, vin_rep_v; startup: rin_ohm
   * - R4
     - done rose on the edge that applied the final code, before the path
       settled, and a missing done could leave an old measured value.
     - medium
     - Four settling cycles with the replica and preamp off come before
       done. Every post-calibration window starts at done, and the startup
       bench fails when done never rises.
     - startup: cal_time_us, quiet_out_mvpp; logic testbench
   * - R5
     - Kickback into unequal source impedances decides the near-tie bits.
     - medium
     - The preamp buffers both nodes, and both comparator inputs carry
       equal capacitance.
     - comparator (driven from the replica and reference impedances)
   * - R6
     - At 1.6 mA and gm/ID near 4 the CG has no headroom at 1.62 V.
     - high
     - The CG runs near gm/ID = 8 at 0.85 mA, with both sides budgeted at
       code 31.
     - input_stage: cg_vds_margin_v, cg_gate_headroom_v
   * - R7
     - A small replica biased by a voltage mismatches the main stage by
       about 20% sigma in gm.
     - high
     - Devices whose gm sets Re(Zin) are current-biased, the replica is at
       1/4 scale, and the mirrors are long.
     - rin_mismatch row (8 samples)
   * - R8
     - With a 1 mA booster and an inductor whose noise grows as 1/f^2, NF
       reaches 6.2 to 7.2 dB at 0.8 GHz.
     - high
     - The booster gets 28 mS or more and the inductor 50 nH or more with
       an inner gm of 10 mS or more. NF is budgeted at 0.8 GHz.
     - sparam: nf_max_db; active_inductor: ai_noise_factor
   * - R9
     - A 2 mS inductor loss, unseen by the replica, drifts with
       temperature against R_ref and moves Re(Zin) out of the window.
     - medium
     - The loss is held to 0.5 mS at 1.6 GHz and the typical target is
       50.7 ohm.
     - active_inductor: ai_loss_ms; rin row
   * - R10
     - A global 10 ps step limit made the startup run 3.5 minutes and the
       configuration two to three times its CPU budget.
     - medium
     - No global step limit in the startup run, shared mismatch runs,
       faults on block benches.
     - wall time printed by CI

2. Cases from a second review
=============================

A second reading of the architecture raised four cases. Each is kept below with
the run that settled it. Their figures are schematic, from the run
``signoff run signoff/jialna.toml`` of 2026-12-23 and, for the booster current
at 1.62 and 1.98 V, from ``signoff sim signoff/jialna.toml input_stage --corner
tt --at vdd=1.62`` and ``--at vdd=1.98``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - S1
     - The booster's load returns to vdd, so its current is set by
       vdd - V_G. A gain of 2.5 and a current that the supply does not
       set cannot both hold.
     - high
     - Still open. The booster current is 1.86, 3.27 and 4.77 mA at
       1.62, 1.8 and 1.98 V at tt. A rail regulated to V_G + I_b·R_L sits
       near 1.6 V, which a PMOS pass device cannot give from 1.62 V above
       two stacked V_GS, so the fix needs a change of topology. Listed as
       pending.
     - input_stage: ib_supply_pct (row booster_supply)
   * - S2
     - The replica's test step is a third of the planned 25 mV, and
       the comparator's noise, kT/C included, was neither budgeted nor
       simulated.
     - medium
     - Still open. The step is 4.9 mV at tt, and one code is 1.26%
       of it (62 uV). The comparator's input noise, estimated from .noise
       with the kT/C of its 1.9 pF sampling capacitors at 85 C, is 95 uV
       rms, about 1.5 LSB. Listed as pending against a third of an LSB.
     - comparator: cmp_noise_uv_rms (row comparator_noise)
   * - S3
     - A search that keeps a bit while the conductance is below target
       leaves Re(Zin) between 0 and 1 LSB above target, not centred.
     - medium
     - Fixed. R_ref is 201.5 ohm, half an LSB below 4 x 50.7 ohm,
       which centres the error on the target. The booster is not on the
       DAC, so one code moves the conductance by 1.26% at tt (0.54 to
       1.47% over the corners).
     - input_stage: lsb_pct (row code_step), rref_ohm
   * - S4
     - What happens to the code and done when en falls was not defined.
     - medium
     - Fixed. en low after done holds the code and done. A new rising edge of en
       clears done and calibrates again from 10000. en low during a search
       aborts to code 10000 with the replica, preamp, test current and
       strobe off and done low.
     - logic testbench (all three sequences)

3. Review of the first circuit
==============================

The first circuit was reviewed from its netlists and its sign-off run, with
extra runs of other seeds at tt and ss_hot and a .noise run by device. The
architecture was revised for each finding, and the revision was reviewed
again (R20 to R24). The table keeps each finding with the fix taken in the
circuit and the row or run that covers it. The figures quoted as outcomes
are schematic, from the runs named in section 2 of the README. Cases S1 and
S2 of section 2 are closed by the fixes of R11 and R14 below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The booster's load returned to vdd with its gate on the input node,
       so its current followed the supply (1.86 to 4.77 mA from 1.62 to
       1.98 V) and the search railed at code 31 at both hot corners.
     - high
     - The booster's gate is AC-coupled from the input node through 2 pF
       and fed from vbn through 20 kohm. vbn is the core diode of a
       constant-gm reference (gm_bias), and the booster drives the CG gate
       through a cascode whose gate holds its V_DS at the diode's.
     - rows booster_supply, cg_gate_headroom, boost_factor, gm_bias_start
   * - R12
     - The trimmed Re(Zin) spread 43.2 to 54.1 ohm over eight seeds while
       the untrimmed value spread 48.3 to 50.1 ohm.
     - high
     - The replica is full scale. Its sink hangs on the main stage's own
       diode, its booster on the same vbn, and its two test currents come
       from one long PMOS mirror. Every main-to-replica pair has its
       sigma from the kit's mismatch model in the budget of
       doc/notes/input_stage.rst.
     - rows rin_mismatch, rin_sigma, code_margin_mismatch; mismatch bench;
       a run of other seeds at tt and ss_hot (doc/notes/input_stage.rst)
   * - R13
     - At tt the search left 47.2 ohm against the 50.7 ohm target, and the
       replica missed the RF conductance by up to -4.5% at the slow
       corners.
     - high
     - The replica's drain resistor is set where its error is centred over
       code and corner, and the startup bench measures R_ref in the same
       run and prints the error of the trimmed Re(Zin) against the target
       it sets.
     - rows replica_error_code0, _code16, _code31, rin_centring
   * - R14
     - The comparator's estimated noise was 95 uV rms against a 62 uV LSB.
     - high
     - See R24 and R25. The comparator is held to a third of the LSB that
       the replica gives at each corner.
     - row comparator_noise
   * - R15
     - The active inductor's port capacitance resonated with it at
       1.6 GHz, so it added capacitance above that, and at ss_hot the input
       never crossed zero susceptance.
     - medium
     - A new cell with 31 to 40 fF of port capacitance, inductive from about
       0.3 GHz to above 2.4 GHz at every corner and code.
     - rows ai_inductive_code0, _code16, _code31, input_resonance
   * - R16
     - NF was 7.9 dB at ss_hot and 6.7 dB at ff_hot.
     - high
     - R11 first, then a wider booster (121 um, about 38 mS) and a 600 ohm
       R_D, from the noise table by device at tt, ss_hot and ff_hot.
     - row nf; noise table in doc/notes/input_stage.rst
   * - R17
     - make cal ran nine simulations, printed the code in decimal and failed
       on the typical-only power row.
     - medium
     - make sim and make cal run one simulation without mismatch samples
       and print one line with the code in binary and Re(Zin) before and
       after trim. The line fails only when the simulation did.
     - tests/test_report.py
   * - R18
     - The results table hid a railed search.
     - low
     - The README's results table gives the chosen code and the untrimmed
       Re(Zin) beside the trimmed value at each corner.
     - README, section 2
   * - R19
     - One 0.42 um finger copied a hundred times biased the gain stage, and
       one seed at ss_hot kept 0.6 dB of gain.
     - high
     - The amplifier is ten 4.2 um fingers at 0.18 um, copied from one
       finger of its own size at 200 uA, which a 1:10 PMOS mirror of i_gain
       feeds. The amplifier current's sigma against ten times the diode's
       is 3.8% over 30 seeds at tt (mismatch bench).
     - rows gain_mismatch_slow, mismatch_gain_bias
   * - R20
     - One high-pass time constant could not serve both the replica, whose
       held gate must not leak during the step, and the main stage, whose
       gate must settle before done.
     - high
     - The replica's booster gate has no resistor and is tied to vbn by a
       switch while each trial code settles. The main booster's 20 kohm
       feed with its 2 pF coupling settles in 40 ns.
     - rows replica_error_code0, _code16, _code31; logic testbench (track)
   * - R21
     - With a fixed booster current A would fall to about 1.9 at ff_hot and
       NF reach 7.1 dB.
     - high
     - Constant-gm bias (R11). A stays within 2.37 to 2.58 over the
       corners.
     - rows boost_factor, nf
   * - R22
     - Five bits could not span the corners with A following R_L.
     - high
     - Constant-gm bias keeps A, and the DAC's coded outputs copy the
       reference's current too, so the CG's gm tracks R_ref in part and the
       code spans what is left.
     - rows code_margin, code_margin_mismatch, code_step
   * - R23
     - The booster's mirror ratio followed the supply through its V_DS.
     - medium
     - Cascoded booster, with a cascoded reference diode.
     - row booster_supply
   * - R24
     - A noise source injected at the comparator would be cancelled by the
       offset storage and is an ideal source between blocks.
     - medium
     - No source is added. The comparator's noise is an estimate from
       .noise with the sampling capacitors' kT/C, held by its own row.
     - row comparator_noise
   * - R25
     - The comparator bench decided an 8.6 mV step with a 0.3 mV LSB that
       the design never produced.
     - medium
     - The comparator bench takes the step and LSB of a real gm_replica in
       the same run, at that corner.
     - rows comparator_positive, comparator_negative

4. Review of the drawn design
=============================

The drawn design was reviewed from its circuits, benches, configurations,
pending list and notes, from the outputs of a clean-clone CI run and from
three operating points on the extracted core. The table keeps each finding
with the fix and the row or run that covers it, or the item of
signoff/pending that holds it while it is open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - Over the eight seeds of the gain row, the trimmed Re(Zin)'s sigma
       over mean is 2.08% at ss_cold against 0.94% at tt, and four of
       eight seeds miss the 3% centring band, while rin_sigma runs at tt
       alone and rin_centring at the nominal corners alone.
     - high
     - Open. The replica must follow the main stage at ss_cold, and both
       rows must run over the seeds at tt, ss_cold and ss_hot.
     - signoff/pending: rin_calibration_slow
   * - R27
     - NF is 6.459 dB at ss_hot and 2.4 GHz on the extracted core against
       6.5 dB, so any later change flips the row.
     - high
     - Open. A design row of 6.2 dB at every corner on the extracted core,
       reached with R_D, the input resonance's place and booster current
       within the power left.
     - signoff/pending: nf_design
   * - R28
     - The iip3 bench drove one compressed level at code 10000.
     - medium
     - The iip3 bench calibrates first and sweeps the two-tone level at the
       calibrated code. The intercept is taken from lines fitted where the
       fundamental rises 1:1 and the third-order product 3:1, and both
       slopes are printed, at rf_out and at the gain stage's output.
     - iip3 (stretch row) with its slopes; tests/test_iip3.py
   * - R29
     - The S-parameter sweep of 40 points a decade judged the band from
       0.841 to 2.371 GHz, so S21 at 2.4 GHz read 0.07 to 0.13 dB high.
     - medium
     - The sparam bench sweeps the band on a linear grid that holds
       0.8, 1.6 and 2.4 GHz, beside the decade sweep for K and delta.
     - rows s21 and s11; the sparam bench's printed Re(Zin); the
       rin_method rows hold its Re(Zin) to a known network
   * - R30
     - The drawn inductor turns capacitive inside the band on its own
       extraction, while its rows judge the schematic.
     - medium
     - Open. Less plate capacitance at the port, judged on the drawn cell's
       own extraction.
     - signoff/pending: drawn_ai_inductive
   * - R31
     - The inductor's cascode keeps 0.07 V of V_DS above V_DSAT at ff_hot
       and its follower sink 0.095 V, with no row on them.
     - medium
     - Open. A headroom row of 0.1 V on xm1, xm3, xmpl and xms at codes 0
       and 31 at every corner.
     - signoff/pending: ai_headroom
   * - R32
     - The crossings were run before the core was drawn.
     - medium
     - Rerun on the drawn design: ``make crossings`` now runs every
       block's shortest bench and the whole amplifier's sparam and startup
       benches at the five crossings (doc/notes/crossings.rst). It found
       the centring missed at the two high_rc crossings (-6.09% and
       -8.31%). The crossings run again after the margins work.
     - make crossings; signoff/pending: crossing rows
   * - R33
     - One of make model's comparator samples saw the replica's step for
       one code fall from 73 to 12.5 uV and decided wrongly.
     - low
     - The bench read the step for one code from two copies of the
       replica, each with its own mismatch, so the LSB was the difference
       of two offsets (20.5 to 399.6 uV over the 30 samples at tt). One
       replica now runs codes 16 and 17 in the logic's order: 68.2 to
       83.9 uV, every decision right, sample 25 included
       (doc/notes/comparator.rst, section 3.6).
     - rows comparator_positive and comparator_negative; make model's
       comparator samples
   * - R34
     - signoff's table marks every whole-amplifier row "on the schematic",
       while lna_core is simulated from its extraction.
     - low (tool)
     - A pending row whose reason starts with 'tool:'. The make sim and
       make cal summaries read the run's netlists and name the core's
       source, and the datasheet's Source column stands in.
     - signoff/pending: signoff_source_label; tests/test_report.py

5. Review of the second band setting
====================================

The second band setting and the design margins were reviewed with the
circuits as built, from a switch measured at ss, 85 C and 1.62 V and a
schematic run of the input stage with its inductor and a 450 fF bank on
node y. The band setting is not built yet, so its findings stand open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R35
     - Off, a 34 um bank switch puts 29 to 37 fF on node y and moved band
       0's input resonance at tt from 1.065 to 0.943 GHz (schematic, code
       10000), which would put it near 0.72 GHz at ss_hot on the extracted
       core.
     - high
     - Open. A bank of about 300 fF with a 23 um switch, and band 0's
       inductance taken back with a larger g_m1 or less of node y's own
       capacitance.
     - signoff/pending: band1
   * - R36
     - Re(Zin) at one code differs by 2.8% between the two bands' centres,
       and a larger R_D roughly doubles the difference.
     - medium
     - Open. A band leg on the replica's drain resistor and a
       recalibration after a band change, shown by a mode-change bench.
     - signoff/pending: band1
   * - R37
     - R_D at 900 ohm alone brings NF at ss_hot to about 6.22 dB, and a
       third more booster current takes power at tt to 25.8 mW.
     - medium
     - Open. R_D first, then the input resonance's place, and booster
       current only within 25 mW.
     - signoff/pending: nf_design
   * - R38
     - 29 startup runs of about 8 minutes each filled CI's 30 minutes.
     - medium
     - The startup bench steps at up to 2 ns while no tone is applied,
       holds a fine step only in its two 10 ns windows, saves only the
       nodes its figures read and solves with KLU: 2.3 to 4.3 times less
       CPU time a run at the five corners, with the same code.
     - CI's printed wall time; the startup bench's run times in
       doc/notes/benches.rst
   * - R39
     - A held code misses NF or Re(Zin) once the supply moves, and en
       0.8 us after power-up lands three codes off at ss_cold (extracted).
     - medium
     - Datasheet: recalibrate after a change, en 3 us after power-up.
     - startup_ramp: code_shift
