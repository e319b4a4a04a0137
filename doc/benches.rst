Benches
=======

Every row of ``signoff/wakerx.toml`` is judged on a run of one of the benches below. Each run is one ngspice
process on one thread, so the CPU time of CI is the sum of its runs, and a machine with two cores must finish
``.ci/run`` in 120 minutes, so ``.ci/run`` may use at most 180 core-minutes, which it prints at its end.

Time step
---------

The benches that hold the controller (``wake``, the calibration of ``offset``, ``psrr`` and ``model``, and
``startup``) run it as XSPICE devices through d_cosim. ngspice lowers its truncation tolerance ``trtol`` from 7 to
1 for a circuit with any XSPICE device, which about doubles the time points without making the figures any
closer. These decks set ``xtrtol`` back to 7 and cap the step at 400 ps (parameters ``truncation`` and ``tmax``).
Every other transient writes its largest step in its ``tran`` line.

``make step-check`` is the evidence for those settings. It runs four wake cases, the start-up bench and the
offset bench's calibration at 200 and 400 ps with a tolerance of 7, and at a fine step with a tolerance of 1, and
``measure/step_compare.py`` holds every figure that each case prints to its finest run (counts and codes exactly,
times to 1 ns, voltages to 0.2 mV). The cases, their results and an 800 ps step that did not hold are in
``doc/design_notes.rst`` under "Wake bench results depend on the time step".

CPU time
--------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Simulated µs a run
     - Core-s a run
     - Core-s per simulated µs
     - Core-min
   * - balance
     - 9
     - 
     - 17.7
     - operating points and AC
     - 2.7
   * - flow
     - 1
     - 
     - 591.8
     - OpenROAD flow
     - 9.9
   * - gm
     - 3
     - 
     - 51.4
     - operating points and AC
     - 2.6
   * - logic
     - 1
     - 
     - 1.1
     - Icarus testbenches
     - 0.0
   * - model
     - 32
     - 2.51
     - 97.6
     - 38.9
     - 52.1
   * - offset
     - 90
     - 0.56
     - 37.6
     - 67.1
     - 56.4
   * - psrr
     - 90
     - 0.56
     - 21.8
     - 38.9
     - 32.7
   * - stability
     - 9
     - 
     - 52.1
     - operating points and AC
     - 7.8
   * - startup
     - 21
     - 5.21
     - 413.8
     - 79.4
     - 144.8
   * - wake
     - 115
     - 1.94
     - 78.6
     - 40.6
     - 150.6
   * - Total
     - 371
     - 
     - 
     - 
     - 459.5

The table is written by ``python3 doc/bench_times.py build/signoff/wakerx`` from the CI run of commit 9fae87f
(``bash .ci/run`` on a clean clone with an empty HOME, 8 cores), which printed 334.2 core-minutes for the whole of
``.ci/run``, over the 180 allowed, in 75 min 26 s. The start-up bench at the supply and temperature crossings ran
beside it on the same machine, about six runs at a time, so the decks' times here, which are wall times, read
about twice their CPU time. The CI run of commit f6c9fa2, with other runs beside it, printed 239.0 core-minutes,
and a clean-clone CI run of commit 6cf3688, with the circuits and benches of commit f6c9fa2 and nothing else on
the machine, printed 276.5 core-minutes.
A command bench's CPU
time is the sum of the ngspice times that it prints; a deck's is the time from the writing of its deck to the
last line of its log, which on a machine with a core for every run is the CPU time of its one thread. Simulated
time counts the transients of the receiver: a wake run starts its burst 650 ns after RSTN falls and ends 450 ns
after it at 100 mVppd and 2 µs after it otherwise, and the offset, PSRR and model runs count their
calibration, which stops a few nanoseconds after CAL_DONE at about 560 ns (650 ns at a range end), and the model
its 900 ns listening run and its six 620 ns threshold runs, so their time per simulated microsecond also holds
their operating points and AC runs.

Three changes took time out of runs without changing what they measure. The wake bench releases RSTN 50 ns after
the start instead of 200 ns and starts the burst 150 ns earlier, 105 ns after CAL_DONE as before, because the
receiver starts from its operating point and the calibration bench releases RSTN at 50 ns as well. At tt, cmsel
0.5, the 100 and 40 mVppd runs gave the same figures as before, to 0.2 mV. The model's listening run ramps
ENV - ENVREF over ±6 mV in 300 ns instead of ±12 mV in 600 ns, at the same 0.4 mV a decision, which still leaves
six times the largest σ of the comparator's trip (0.76 mV at ff_hot) between the trip and the ramp's end. The
model's common-mode sweep of A1 and A2 takes five points instead of eleven, which keeps both ends and mid-rail.
At ss_cold, cmsel 0 without mismatch, the model's thresholds moved by 0.1 %, within the trip's 0.4 mV step, and
its listening and block runs took 13.4 and 17.9 s of CPU against 20.3 and 20.4 s. ``make step-check`` was run
with the wake bench's earlier timing.

The listening run's ±6 mV ramp left two trips at ss_cold too near its end once the preamplifier's mismatch draws
changed, so a trip outside the ramp now gets one retry at ±12 mV (``tests/test_model.py``). The calibration deck
stops its transient 7 ns after CAL_DONE instead of running to 680 ns, the end of the longest, 59-cycle search.
``signoff sim signoff/wakerx.toml offset --corner tt,ss_cold --samples 2 --at cmsel=0.5`` gave the same codes and
offsets to the last printed digit as the CI run of commit b54e8ad, with the calibration taking 7.5 to 7.8 s of CPU
against 8.5 to 10.1 s.
