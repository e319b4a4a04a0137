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
     - ``wake_100mvppd`` and ``nowake_40mvppd`` bracket it at every corner. A model test with a burst of known
       amplitude and ``threshold_agreement`` are planned with the model.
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
     - ``threshold_agreement`` (planned with the model).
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
     - ``cal_cycles`` at every corner and common mode. The logic bench's count is planned with it.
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
     - ``offset_trimmed``. The logic bench's modelled offset sweep is planned with it.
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
     - ``listen_current``; ``listen_current_logic`` (planned with the flow).
   * - R13
     - With res and cap low at ff_hot the filter's τ falls to 32 ns and the sampled 50 MHz ripple reaches ±10%.
     - Minor
     - τ at least 40 ns at ff_hot. The sampled ripple is part of the threshold budget and of the model.
     - ``nowake_40mvppd`` and ``wake_100mvppd`` at ff_hot; ``threshold_agreement`` at ff_hot (planned).
   * - R14
     - A fixed DAC code in the PSRR bench would never show supply coupling through a large trim current.
     - Minor
     - Cascoded DAC units, and PSRR at each sample's trimmed code.
     - ``psrr_10mhz``.
   * - R15
     - A stuck comparator ends calibration at 00000 or 11111, and WAKE then sticks high or never rises.
     - Minor
     - CAL_FAIL rises and WAKE is held low when every decision agreed and the code reached an end.
     - Logic bench cases with D held at 0 and at 1 (planned with the logic bench).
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
