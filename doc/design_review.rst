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
