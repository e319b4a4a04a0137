Design review
=============

The receiver plan was reviewed before design work by reviewers who saw only the requirements and the plan. Each
finding below is a concrete case that broke the plan, the change made to the plan, and the test or run that
shows the change holds. A run marked *planned* comes with the part that is not built yet and is listed in
``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The threshold was written as a peak amplitude. Sized from it, the receiver would wake only above about
       126 mVppd at tt, and a model built on it would be off by a factor of 2.
     - Serious
     - Threshold in volts peak to peak differential is 2k·ITH·R_T/(A1·A2), with k set by the burst shape. The
       model uses the blocks' large-signal transfer curves. With R_T = 24.7 kΩ and A1·A2 = 7.6 at tt, ITH is
       6.8 µA.
     - ``wake_100mvppd`` and ``nowake_40mvppd`` bracket it at every corner. ``tests/test_model.py``
       (``test_formula_is_peak_to_peak``, ``test_known_threshold``) fails on a factor of 2, and
       ``threshold_agreement`` holds the model to the transistors at every corner.
   * - R2
     - With A1·A2 = 16, O2 and ENV cannot both sit in the comparator's input range at ss_cold, and the
       comparator's offset was trimmed 0.7 V away from its working common mode.
     - Serious
     - A1·A2 = 10. Calibration feeds the comparator through followers that copy the squarer's level shift
       (C2P, C2N), so both modes share one common mode.
     - The wake bench prints ``o2_cm_v``, ``o2_swing_v``, ``env_v``, ``envref_v`` and ``c2_cm_v`` at every
       corner; ``wake_100mvppd`` at ss_cold.
   * - R3
     - No bench measured the transistors' wake threshold, so the model agreement row would compare the model
       with itself.
     - Serious
     - The ``model`` bench also runs the transistors at 3 to 5 steady amplitudes and interpolates their
       threshold.
     - ``threshold_agreement`` at every corner, with ``measure/threshold.py`` and its tests.
   * - R4
     - A series switch on INN alone is weakest near 1.0 V at ss_cold (about 20 kΩ into 0.5 pF), so a 100 mVppd
       burst arrives as about 69 mVppd and the path is asymmetric.
     - Serious
     - Matched transmission-gate switches on both inputs sized for under 2% loss at 25 MHz, and a
       res_high_po divider that sets both gates during calibration.
     - ``gm_flatness`` measures at 25 MHz from the pins over at least 15 common modes; ``wake_100mvppd`` at
       cmsel 0.65.
   * - R5
     - The benches as first planned needed 19,000 to 22,000 core-seconds, more than 30 minutes on 8 cores.
     - Serious
     - Short wake runs end 450 ns after the burst starts, the offset bench is a DC trim search, and planted
       faults sit on short benches.
     - CPU time of one short and one long wake run at ss_cold and the CI wall time, in the README.
   * - R6
     - With 6 settling, 3 decisions and 3 latency cycles on every bit plus the synchronizer, calibration takes
       65 cycles.
     - Serious
     - One decision on the three upper bits and the majority of 3 on the two lower bits give 49 cycles.
     - ``cal_cycles`` at every corner and common mode, and ``logic_cal_cycles`` from the logic bench.
   * - R7
     - Calibration could start before the bias settles, and a wrong MSB leaves up to 9 mV of offset.
     - Serious
     - RSTN must stay low 2 µs after VDD reaches 1.62 V.
     - ``startup`` ramps the supply, releases RSTN 2 µs later and calibrates.
   * - R8
     - The least FDP phase margin has no value where one FDP loop never crosses 0 dB.
     - Serious
     - The figure is the least margin over loops whose gain exceeds 0 dB, with a common-mode step through the
       hand-over band. A loop that stays below 0 dB is reported as open.
     - ``fdp_phase_margin``; unit tests of the margin measurement (known two-pole loop, a loop that never
       reaches 0 dB, a garbled input).
   * - R9
     - The SAR leaves up to one LSB of residual, so the trimmed offset budget reached 3.0 to 3.8 mV.
     - Minor
     - A half-step unit (HALF) is on during the search, which centres the residual.
     - ``offset_trimmed``, and the logic bench's sweeps of a modelled offset over ±2 LSB and the whole range
       (``logic_bench``).
   * - R10
     - The trim is found in the half that is active at calibration, and the other half's own offset returns
       when the common mode moves.
     - Minor
     - Area floor on the input devices, and the offset bench measures at all three common modes after
       calibrating at one.
     - ``offset_trimmed``.
   * - R11
     - The ±23 mV trim range shrinks to ±19 mV where gm1 is 20% high.
     - Minor
     - Unit current sized for the range at the highest gm1. A sixth bit was not taken, because the DAC is
       specified as 5 bits.
     - ``offset_untrimmed`` beside ``offset_trimmed`` at every corner.
   * - R12
     - The listening-current row could not see the controller.
     - Minor
     - 900 µA is held for the transistors and 100 µA for the routed controller by a flow power figure.
     - ``listen_current``; ``listen_current_logic`` from the flow bench's power report.
   * - R13
     - With res and cap low at ff_hot the filter's τ falls to 32 ns and the sampled 50 MHz ripple reaches ±10%.
     - Minor
     - τ at least 40 ns at ff_hot. The sampled ripple is part of the threshold budget and of the model.
     - ``nowake_40mvppd`` and ``wake_100mvppd`` at ff_hot; ``threshold_agreement`` at ff_hot, whose model
       samples the filtered envelope at the four clock phases.
   * - R14
     - A fixed DAC code in the PSRR bench would never show supply coupling through a large trim current.
     - Minor
     - Cascoded DAC units, and PSRR at each sample's trimmed code.
     - ``psrr_10mhz``.
   * - R15
     - A stuck comparator ends calibration at 00000 or 11111, and WAKE then sticks high or never rises.
     - Minor
     - CAL_FAIL rises and WAKE is held low when every decision agreed and the code reached an end.
     - The logic bench's cases with D held at 0 and at 1 (``logic_bench``).
   * - R16
     - A 100 mVppd sine burst is as valid as a trapezoid, but its k is 1.41 to 1.57. With the trapezoid
       threshold planned at 63 mVppd nominal and 82 mVppd worst, a 100 mVppd sine never wakes the receiver at
       the worst corner, and no bench applied a sine.
     - Serious
     - ITH is set so that the highest sine threshold stays under 100 mVppd and the lowest trapezoid threshold
       stays above 40 mVppd. At 6.8 µA and mid-rail the schematic's trapezoid threshold lies between 50 and
       60 mVppd and its sine threshold between 70 and 85 mVppd at the three corners (wake bench brackets in
       the README).
     - The project's own row ``wake_sine_100mvppd`` runs the wake bench with a sine burst (shape = 1) at every
       corner and common mode of ``wake_100mvppd``.

Review of the first cut
-----------------------

The first whole receiver was reviewed against its cells, benches and measurement scripts, with runs outside the
configuration where a row could not show the fault. The findings continue the numbering above. The figures
after each fix are in the README's results table and in ``doc/design_notes.rst``, each with the run that made
it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R17
     - The offset and PSRR benches chose the trim code from the sign of C2P − C2N at an operating point, an
       ideal comparator. The receiver's own calibration landed up to 5 codes away, and one sample forced to its
       real code had 7.3 mV of offset at the common mode it was calibrated at.
     - Serious
     - Both benches run the calibration in a transient with the controller in Icarus and the transistor
       comparator, then measure at that code in a second run of the same sample, from operating points. A run
       that drew another sample fails. Removing the mismatch of one group at a time showed the comparator's
       input-mux switches, not the kickback, as the cause, so the switches are eight times wider.
     - ``offset_trimmed`` and ``psrr_10mhz`` from the real calibration, and the project row
       ``calibration_code_error`` (real code against an operating-point search, within ±1).
   * - R18
     - Multi-unit devices were written ``m=N`` without ``mult=N``, so each had the mismatch of one unit.
     - Serious
     - ``mult=N m=N`` on every multi-unit device. The extracted netlist of the drawn core folds parallel
       fingers the same way (``layout/merge.py``).
     - Every mismatch row, rerun in CI.
   * - R19
     - The hand-over balance sinks carry current only while the P half works, so their mismatch (about 1.2 mV σ
       at the input) is an offset that calibration at another common mode cannot remove.
     - Serious
     - Every device on kk is a long unit (w=2 l=4) at 2.5 µA, ten a side for each sink, interdigitated in the
       layout. The term is 0.38 mV σ and has its line in the offset budget.
     - ``offset_trimmed`` at three common modes after calibrating at one.
   * - R20
     - PSRR at the lowest common mode missed by up to 15 dB, and the path was not known.
     - Serious
     - Moving groups of devices to a quiet supply found the P tail gate and its FDP replica. The replica pair
       is a quarter of its area and a 1.46 pF MIM capacitor holds the tail gate to VDD.
     - ``psrr_10mhz``, ten samples at every corner and common mode, on the extracted preamplifier.
   * - R21
     - The threshold reference's balance amplifier has about 6 mV σ of offset, which moves the threshold, and
       no wake row ran mismatch.
     - Serious
     - The balance amplifier's load and its PMOS source are one weak-inversion unit of 128 µm², so the load
       diode sits at the PMOS gate at every corner, and the pair is six times its area. Its offset fell from
       6.7 to 1.8 mV σ at tt, short of the 1 mV aim. The comparator's input-mux switches are four times wider
       again, which lowers its untrimmed offset while listening.
     - ``wake_100mvppd_mismatch``, ``nowake_40mvppd_mismatch`` and the project row ``wake_sine_mismatch``, ten
       samples each.
   * - R22
     - The stability bench ran no point inside the hand-over band, a CMFB loop without a 0 dB crossing passed,
       and neither the common-mode step nor the start-up code was held by a row.
     - Serious
     - AC points from 0.40 to 0.70 V at each corner, a loop without a crossing reports 0°, rows for the
       step's settling and peak, and a second calibration 1.5 µs after the power-up one in the start-up bench.
     - ``cmfb_phase_margin``, ``fdp_phase_margin``, ``cmstep_settle``, ``cmstep_peak``, ``startup_code``,
       ``startup_cal_fail``, and ``balance_loop_phase_margin`` for the threshold reference's loop.
   * - R23
     - Every burst started at the same phase of the clock, the sine and the ripple.
     - Serious
     - The wake bench has a start shift.
     - ``wake_sine_phase`` (ss_cold, cmsel 0, shifts of 0 to 7.5 ns) and ``ripple_nowake_phase`` (every
       corner, cmsel 0, shifts of 2.5 to 7.5 ns).
   * - R24
     - A 200 mV move of the idle line's common mode woke the receiver: O1's common mode collapsed, O2 rose to
       VDD together and ENVREF lagged ENV.
     - Serious
     - The P tail gate is held to VDD, the replica pair is smaller, the CMFB has twice its tail current, and the
       threshold reference's loop capacitor returns to the sensed common mode.
     - ``cmstep_nowake`` at every corner and at cmsel 0, 0.25, 0.5, 0.65 and 1.
   * - R25
     - The offset bench's DC sweeps took three quarters of the CI time.
     - Minor
     - The residual comes from operating points: the shorted-input output over the small-signal gain.
     - The CI wall time in the README.
   * - R26
     - The top cascode bias sat at 0.08 V at ss_cold with its sink in triode.
     - Minor
     - The cascodes are w=60 and their bias diode l=4. vcp is 0.16 to 0.63 V over the corners.
     - The gm bench prints vcp, the O1 swing and the cascodes' headroom on a 100 mVppd burst.
   * - R27
     - The gm bench stepped 0.1 V across a hand-over band of similar width.
     - Minor
     - 25 mV steps from 0.35 to 0.725 V.
     - ``gm_flatness``.
   * - R28
     - The crossing corners were recorded nowhere.
     - Minor
     - Each block's shortest bench was run once at the crossing corners.
     - ``doc/crossings.rst``, with the command of each line.

Review of the release
---------------------

The release with the drawn preamplifier, the model, the controller's flow and the datasheet was reviewed by
reading it and by runs outside its configuration. IDs continue the table above. A finding marked *open* is not
fixed yet; its line names the run that will cover it, and ``signoff/pending`` lists it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R29
     - The threshold was neither centred nor narrow enough for mismatch. Shape, corner and common mode spread it
       by 1.90 of the 2.5 that the window allows, two sine samples of ten missed at ss_cold, and gm1 was about
       12 % lower at ss_cold than at ff_hot.
     - Serious
     - The input stage's shared current is four fifths flat and one fifth PTAT, so A1 follows the resistor
       corner as ITH·R_T does, and the gain stage has a flat share and its pair's bodies tied to their sources.
       Each shape's spread over corners and common mode is under 1.2:1. The detector's mismatch terms are
       smaller (next line), and the P tails are long, so the path gain matches better. ITH = 6.8 µA lies within
       0.3 % of the current that centres the lowest trapezoid and the highest sine threshold at mean ± 3σ.
     - Project rows ``model_threshold_sine_mismatch`` and ``model_threshold_sine_3sigma`` (ss_cold, cmsel 0),
       ``model_threshold_trapezoid_mismatch``, ``model_threshold_trapezoid_3sigma`` and
       ``nowake_40mvppd_mismatch_high_cm`` (ff_hot, cmsel 1) and
       ``wake_sine_mismatch``, ten samples each. The same three trapezoid rows at tt, cmsel 1, whose mean - 3σ
       is lower than at ff_hot, are run by ``make low-threshold-tt`` outside CI (design notes, "Threshold
       reference current").
   * - R30
     - The calibration's residual budget did not close at 3σ: one code of error and the other half's offset
       could reach about 5.5 mV.
     - Serious
     - Three votes on every bit, a budget at measured σ (design notes, "Offset budget at measured sigma"), and
       CAL_FAIL from an end check. The decisions carried up to 2 mV of the input gates' transient after SHORT,
       which the ten times wider shorting switches XMtcg* remove. A half-size step was tried twice and is not
       kept: before the switch change it gave code errors of 2 and 3, after it one sample ran to code 31 (design
       notes, "Half-size trim step").
     - Project row ``offset_trimmed_3sigma`` on the runs of ``offset_trimmed``; ``make cal-30`` on the drawing of
       commit 1a42ae1 gave 1.85 mV at ss_cold, cmsel 0.5, over thirty samples, with a code error of 0 in every
       one.
   * - R31
     - A mismatch sample lost its path gain wherever the P half carried the signal at ss_cold: its CMFB share
       was out of the loop's reach, O1's common mode fell and the gain stage cut off. The operating points and a
       slow common-mode ramp in both directions agreed, so a real part lands there.
     - Serious
     - The CMFB pair is four units, its output mirror twice as wide, and the fixed top current one unit less,
       which widens the share's range at ss_cold.
     - Project row ``path_gain_mismatch``: the gain at five line common modes against the corner without
       mismatch, at least 0.8, ten samples at ss_cold and ff_hot and every calibration common mode.
   * - R32
     - The transistor threshold and the model left out the comparator's offset while listening.
     - Serious
     - ``benches/listen_offset.sp`` measures the comparator's trip on the same sample from its decisions on D, and
       both thresholds are solved at it. A preamplifier ahead of the StrongARM and an inverter-NOR latch take
       most of that offset and all of its memory out, and the balance amplifier is about 1 mV σ.
     - ``threshold_agreement`` and the project row ``threshold_agreement_mismatch`` (two samples at every
       corner); ``tests/test_listen_offset.py`` and an offset put in series with the comparator's input (design
       notes).
   * - R33
     - The false-wake probability underflowed and left out mismatch and the aggressors that do wake the part.
     - Serious
     - The model bench reports the idle margin in mV, as a slow square line differential in mVppd and in σ of
       the detector's and the comparator's ``.noise`` estimates. ``make aggressors`` finds the smallest 10 MHz
       supply ripple and idle common-mode step that wake the part at each corner.
     - Project row ``idle_margin_sigma`` (ff_hot, ten samples, at least 9 σ), run with ``signoff sim`` at
       ff_hot and at tt and ss_cold (ten samples each, commit b6ab417) and by ``make low-threshold-tt`` at tt
       (commit 6eaf1ad); ``make aggressors`` at commit ff9d1d6 and again on the drawing of commit 1a42ae1;
       the row in the CI run of commit b54e8ad (83.2 σ)
       (design notes, "False-wake probability underflowed" and the entry after it);
       ``tests/test_model.py`` and ``tests/test_aggressors.py``.
   * - R34
     - ``wake_time_step`` was open although a halved step changed no figure.
     - Minor
     - Every transient names its largest step. The benches with the controller keep ngspice's truncation
       tolerance at 7 and cap the step at 400 ps.
     - ``make step-check`` (design notes, "Wake bench results depend on the time step").
   * - R35
     - CAL_FAIL was raised for an in-range part whose best code is 0 or 31, and cleared by one minority vote.
     - Minor
     - An end code is applied with the half step off for three more decisions, and CAL_FAIL follows their
       majority: high only when the residual still points out of the range.
     - Logic bench cases at ±15.2 LSB (CAL_FAIL low), ±15.8 and ±17.2 LSB (high), with and without a flipped
       decision in the end check (design notes, "Testbench coverage").
   * - R36
     - The 10:1 tail ratio devices sat side by side and the hand-over sinks interleaved ABAB.
     - Minor
     - Common centroid for the ratio devices and ABBA for the sinks. Each replica tail, and XMlr of the current
       limit, is drawn between the two halves of its ten-unit device, and each sink row holds two mirrored
       pieces (A BB AA BB AA B and its mirror). ``make layout`` prints each group's centroids and stops where
       they differ.
     - ``preamp.toml`` LVS, and the offset rows on the drawing of commit 1a42ae1 in the CI run that the README
       names.
   * - R37
     - ``cmstep_settle`` jumped between two modes because it read the last exit from a 2 mV band.
     - Minor
     - The two modes were whether O1's differential output, stuck while O1's common mode lay collapsed after the
       0.6 V step, happened to sit outside 2 mV. The figure is now the last time O1 lies outside 2 mV
       differential or 50 mV common mode of its final values, zero where it never leaves them, with the step
       held 500 ns, so it reads O1's common-mode recovery at every corner. The row now fails and is listed in
       ``signoff/pending`` with its corner.
     - ``tests/test_step_settle.py`` (known waveforms, both orders, never outside) and the row's figure at
       every corner in the stability bench.
   * - R38
     - CI used about 209 core-minutes, over 100 minutes on a machine with two cores.
     - Minor
     - The controller's benches keep their truncation tolerance, the model takes its AC points in one sweep each,
       and ``.ci/run`` prints its CPU time.
     - ``.ci/run``'s last line; ``doc/benches.rst`` gives each bench's runs and core-seconds per simulated µs.
   * - R49
     - After a 1 µs supply ramp ENVREF slewed at ITH/12 into XCc, so WAKE rose on the idle line after CAL_DONE.
     - Serious
     - A slew aid acts while rmid lies more than 14 mV under cmid.
     - ``startup_nowake``.
   * - R50
     - After a power-up inside the hand-over band, O1 collapsed across the reset release: wrong code, no WAKE
       for a burst.
     - Serious
     - A start-up aid pulls the P tail gate down; the reference's aid also acts downwards.
     - ``startup_wake``, ``startup_code`` at cmsel 0.25.
   * - R51
     - After a 1 µs power-up at ss, 1.98 V, 0 C and other crossings the hand-over ended after the reset release.
     - Serious
     - Faster PBC line, short gates on kk and tn, earlier P tail aid, P tail release aid.
     - ``startup_handover``, ``make startup-crossings``.
