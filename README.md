# magpie-wake

magpie-wake is a signal-detect wake-up receiver, hard IP in SKY130 for a network link chip. It watches a
differential line while the link sleeps and asserts WAKE when a 25 MHz burst of 100 mVppd arrives, at any line
common mode from 0.1 V to VDD - 0.1 V. A burst of 40 mVppd never wakes it. At start-up it trims its own offset
with the inputs shorted, and it must not false-wake from supply ripple. It runs from one 1.62 to 1.98 V supply
from 0 to 100 C, and is built from nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1.

The input stage is a complementary rail-to-rail pair in weak inversion whose two halves are fed through feedback
differential pairs, so one shared bias current is steered to whichever half the line's common mode allows. Because
gm = I/(n·kT/q) in weak inversion, the sum stays flat over common mode, and a PTAT share of the bias keeps it flat
over temperature. The detect threshold follows 1/gm, so this is what holds the threshold in place.

```
            preamp             gainstage        envdet                comparator         wake_ctrl
 INP ─[S]─▶ FDP rail-to-rail ─▶ R-loaded  ─O2─▶ squarer + replica ─▶ TG mux,          ─D─▶ SAR and    ─▶ WAKE
 INN ─[S]─▶ folded sum, CMFB    NMOS pair        RC filters, cal      StrongARM,           wake filter ─▶ CAL_DONE
            trim DAC ◀──────────────── TRIM[4:0], HALF, SHORT ◀─────  SR latch ◀─ CALSEL ─┘             ─▶ CAL_FAIL
 bias: IBIAS mirror and PTAT cell to every tail                 ITH ─▶ replica threshold
```

## Results

The figures below come from the CI run (`bash .ci/run` on a clean clone with `../shared` beside it and an empty
HOME, 2026-12-27) of commit 9fae87f, whose circuits and benches are the ones described here. The preamplifier and its trim DAC are
simulated from their extracted layout, and the bias cell, gain stage, envelope detector and comparator from their
schematics with estimated wire loads. Rows with samples run ten mismatch samples (three for the start-up rows) at
each corner and common mode. Both sign-off runs ended with `SIGNOFF OPEN`: every row that failed is listed in
`signoff/pending`.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| WAKE delay, 100 mVppd, mid-rail, tt | ≤ 400 ns | 90.4 ns | tt | met |
| WAKE delay, 100 mVppd trapezoid, 0.1 V to VDD - 0.1 V | ≤ 400 ns | 110.4 ns | ss_cold, cmsel 0.25 | met |
| WAKE delay, trapezoid, ten mismatch samples | ≤ 400 ns | 110.4 ns | ss_cold, cmsel 0, sample 1 | met |
| WAKE delay, 100 mVppd sine (project row) | ≤ 400 ns | 150.4 ns | ss_cold, cmsel 0 and 0.25 | met |
| WAKE delay, sine, start shifted 2.5 to 7.5 ns (project row) | ≤ 400 ns | 147.9 ns | ss_cold, cmsel 0, 2.5 ns | met |
| WAKE delay, sine, ten mismatch samples (project row) | ≤ 400 ns | 160.4 ns | ss_cold, cmsel 0, sample 1 | met |
| WAKE assertions, 40 mVppd | 0 | 0 | every corner and common mode | met |
| WAKE assertions, 40 mVppd, ten mismatch samples | 0 | 0 | ff_hot, cmsel 0.5 | met |
| WAKE assertions, 40 mVppd, ten mismatch samples, highest common mode (project row) | 0 | 0 | ff_hot, cmsel 1 | met |
| WAKE assertions, 50 mVpp 10 MHz supply ripple | 0 | 0 | every corner and common mode | met |
| WAKE assertions, ripple shifted 2.5 to 7.5 ns (project row) | 0 | 0 | every corner, cmsel 0 | met |
| WAKE assertions, 200 mV idle common-mode step (project row) | 0 | 1 or 2 in 2 of 15 runs | tt and ss_cold, cmsel 0.25 | **unmet**, listed in `signoff/pending` |
| gm deviation from A1 at VDD/2, 0.15 V to VDD - 0.15 V | ≤ 20% (10% stretch) | 8.74% | ss_cold | met |
| Trimmed offset, calibrated by the receiver | ≤ 4 mV | 2.85 mV | ff_hot, cmsel 0, sample 9 | met |
| Trimmed offset, mean + 3σ of ten samples (project row) | ≤ 4 mV | 3.54 mV | ff_hot, cmsel 0 | met |
| Untrimmed offset (reported, largest) | | 3.20 mV | | |
| Calibration code against an ideal search (project row) | ±1 code | -1 to 0 | every corner | met |
| Calibration cycles | ≤ 64 | 50.0 | every corner | met |
| Path gain under mismatch against the corner without it (project row) | ≥ 0.8 | 0.935 | ss_cold, cmsel 0, sample 6 | met |
| PSRR at 10 MHz | ≥ 40 dB (50 dB stretch) | 46.01 dB | ss_cold, cmsel 0, sample 6 | met (stretch missed by 3 of 90 samples) |
| Listening current of the transistors, tt | ≤ 900 µA | 419 µA | tt | met |
| CMFB phase margin | ≥ 45° | 48.6° | ff_hot, cmsel 0 | met |
| FDP phase margin | ≥ 45° | 87.3° | ff_hot, cmsel 0.5 | met |
| Preamplifier common-mode step, settling of O1 to 2 mV differential and 50 mV common mode (project row) | ≤ 200 ns | 500 ns (not returned) | ss_cold | **unmet**, listed in `signoff/pending` |
| Preamplifier common-mode step, peak differential excursion (project row) | ≤ 25 mV | 8.7 mV | ss_cold | met |
| Threshold reference balance loop margin (project row) | ≥ 45° | 53.2° | ff_hot, cmsel 0 | met |
| Start-up, bias within 5% after the ramp, cmsel 0.5 | ≤ 2000 ns | 454 ns | tt | met |
| WAKE delay, 100 mVppd sine 0.7 µs after the power-up reset release (project row) | ≤ 400 ns | 170.4 ns | ss_cold, cmsel 0.25, sample 3 | met |
| Hand-over end before the earliest reset release after power-up (project row) | ≥ 500 ns | 1385 ns | tt, cmsel 0.25, sample 3 | met |
| WAKE assertions on the idle line after power-up and calibration (project row) | 0 | 0 | every corner, cmsel 0.25 and 0.5, three samples | met |
| Start-up code against a settled calibration (project row) | ≤ 1 code | 0 | tt, cmsel 0.25 and 0.5, three samples | met |
| CAL_FAIL after start-up (project row) | 0 | 0 | tt, cmsel 0.25 and 0.5, three samples | met |
| Model threshold against the transistors, trapezoid and sine | ≤ 10 % | 2.02 % | ss_cold, cmsel 0 | met |
| The same on two mismatch samples a corner, comparator included (project row) | ≤ 10 % | 2.23 % | ss_cold, sample 1 | met |
| Model threshold alone, trapezoid at cmsel 1 and sine at cmsel 0 (project rows) | ≥ 40, ≤ 100 mVppd | 50.1, 78.8 mVppd | tt, ss_cold | met |
| Model sine threshold, ten mismatch samples, and mean + 3σ (project rows) | ≤ 100 mVppd | 81.7, 87.1 mVppd | ss_cold, cmsel 0 | met |
| Model trapezoid threshold, ten mismatch samples, and mean - 3σ (project rows) | ≥ 40 mVppd | 49.5, 47.7 mVppd | ff_hot, cmsel 1 | met |
| Idle margin over the decision noise, worst of ten mismatch samples (project row) | ≥ 9σ | 87.6σ | ff_hot, cmsel 1, sample 3 | met |
| Controller testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus | met |
| Controller setup and hold slack, slow and fast, 5 % derate | ≥ 0 ns | 4.20 ns, 0.095 ns | routed | met |
| Controller routing and antenna violations | 0 | 0 | routed | met |
| Controller listening current, 100 MHz | ≤ 100 µA | 60.3 µA | routed | met |

After a 1 µs supply ramp with RSTN released 2 µs later, with the idle line inside the preamplifier's hand-over
band (cmsel 0.25) and at mid-rail (cmsel 0.5), on three samples at each corner, the preamplifier's hand-over
between its N and P halves ends at least 1385 ns before the datasheet's earliest reset release, the power-up
calibration finds the code of a settled calibration, a 100 mVppd burst 0.7 µs after the release wakes the
receiver in 100.4 to 170.4 ns, and WAKE stays low on the idle line. Without mismatch, at the twelve crossings of 1.62
and 1.98 V with 0 and 100 C at tt, ss and ff with the line idle at cmsel 0.2 to 0.4, every power-up finds the
settled code, wakes for the burst and keeps WAKE low on the idle line, and the hand-over ends 144 to 1999
ns before that release, but under the project's 500 ns at ff and at ss, 1.62 V, 0 C, cmsel 0.4, where the share
handed over is about 0.3 µA; at cmsel 0, 0.1, 0.65 and 1 it ends at least 1363 ns before it (`make
startup-crossings`, `doc/crossings.rst`). Start-up aids in the
preamplifier and the envelope detector bring the P tail gate and the threshold reference to their points before
the reset release and before CAL_DONE; the datasheet's "Reset and calibration" section gives the details.

The model rows compare the model with the transistors at cmsel 0, where the bench runs when a row gives no
common mode; `doc/datasheet.md` gives both at cmsel 0, 0.5 and 1. The three planted faults of this
configuration (the PTAT resistor, the replica resistor at half length and the wake filter asserting on the third
decision) were each caught by their rows. The crossing corners (slow and fast at the other supply and temperature, sf, fs, and
passives against transistors) are in `doc/crossings.rst`. The datasheet for a chip team that integrates the
macro is `doc/datasheet.md`.

## Layout

The preamplifier with its trim DAC is drawn by `layout/preamp.tcl` (`make layout`) from the kit's Magic device
generators. The input pairs are common centroid with dummies, the folding sources, hand-over sinks and DAC units
are interdigitated, and every row has its own guard ring. The block takes 170,284 µm² and carries 7.07 pF of
wiring (`signoff run signoff/preamp.toml` in the same CI run). `signoff run signoff/preamp.toml` checks its DRC, LVS and extraction, and a planted layout fault. Its
gm row stays open there because the bench also uses the bias cell and the gain stage, which are not drawn. The
receiver's benches simulate the netlist that `layout/extract.tcl` extracts with Magic and `layout/merge.py`
folds into multi-unit devices, so that the drawn block's mismatch is that of its units. The plot is
`doc/preamp_layout.png`, made by `layout/plot.py`.

## Threshold

The threshold at the input is 2k·ITH·R_T/(A1·A2) in volts peak to peak, where R_T is the replica resistor, A1·A2
the gain from the pins to O2, and k about 1.16 for the benches' trapezoidal burst and 1.6 for a sine. The `model`
bench measures it on the transistors (the whole receiver at its calibrated code, steady bursts at three
amplitudes, the least of four clock-edge samples of ENV - ENVREF, interpolated) and predicts it with the Python
model in `model/receiver.py` from block runs at the same corner. Both include the comparator's offset while
listening, taken from its decisions on the same part. Without mismatch the transistors give 49.9 to 57.1 mVppd
for the trapezoid and 69.0 to 77.5 mVppd for the sine over the three corners and common modes, a spread of 1.15:1
and 1.12:1, and the model is within 2.0 % of them (`signoff sim signoff/wakerx.toml model --corner
tt,ss_cold,ff_hot --samples 0 --at cmsel=0,0.5,1`, run by `make plots` on a clean clone of commit b54e8ad,
before the start-up aids of the envelope detector and the preamplifier, which carry no current at balance, extracted
preamplifier). In the CI run above, at cmsel 0, the model is within 2.02 % of the transistors. Over ten mismatch
samples the model's highest sine threshold at mean + 3σ is 87.1 mVppd (ss_cold, cmsel 0) and its trapezoid
threshold at mean - 3σ is 47.7 mVppd at ff_hot, cmsel 1, in the CI run above. At tt, cmsel 1, outside CI, the
trapezoid threshold's mean - 3σ is 44.0 mVppd and 40 mVppd wakes none of ten samples (`make low-threshold-tt`
on the circuits of commit f6c9fa2). The full table and plot are in `doc/datasheet.md`.

## Run times

The whole of `bash .ci/run` took 75 min 26 s of wall time on 8 cores in the same CI run, which runs both
configurations at once, and printed a CPU time of 334.2 core-minutes, with the start-up bench at the supply and
temperature crossings running beside it on the same machine. That is over the 180 core-minutes that CI allows.
The CI run of commit f6c9fa2 printed 239.0 core-minutes with other runs beside it, and a later clean-clone CI run
of commit 6cf3688, with the same circuits and benches and nothing else on the machine, printed 276.5 core-minutes
in 38 min 4 s: on two cores of that speed CI would take about 138 minutes, over its 120. The receiver's rows are run in the order in which they
are written, so its configuration lists the longest project rows first. `doc/benches.rst` gives each bench's
runs, simulated time and CPU time in that run; of the 459.5 core-minutes that the receiver's benches took there
(wall times of decks, about twice their CPU time with the load beside the run), the wake bench took 33 %, the
start-up bench 32 %, the offset bench 12 %, the model 11 % and the PSRR bench 7 %.

## Using it

You need the tools of the `chip` machine: ngspice 45 with XSPICE code models, Icarus Verilog 13, Python 3 with
NumPy and pytest (and Matplotlib for `make plots`), the SKY130 PDK under `$PDK_ROOT`, OpenROAD-flow-scripts
under `$FLOW_HOME`, and `signoff`.
`signoff` is required: it judges every row of the specification, and only a last line of `SIGNOFF PASS` means
the receiver is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the receiver at the typical corner and print its WAKE delay:

    make wake-tt

Run the project's tests:

    make test

Find the smallest 10 MHz supply ripple and idle common-mode step that wake the receiver at every corner (about
160 core-minutes, results in `build/aggressors/summary.txt`):

    make aggressors

Run the start-up bench without mismatch at seven line common modes that CI does not run, at every corner (about
60 core-minutes, each run's figures printed from `build/startup-cm.log`):

    make startup-cm

Run the start-up bench without mismatch at the twelve crossings of 1.62 and 1.98 V with 0 and 100 C at tt, ss and
ff, at nine line common modes (about 230 core-minutes, each run's figures and the rows' verdicts printed from
`build/startup-crossings.log`):

    make startup-crossings

Run thirty calibration samples at ss_cold and mid-rail, and the trapezoid threshold's mismatch rows at tt, both
outside CI (about ten core-minutes each):

    make cal-30
    make low-threshold-tt

Run the controller's testbenches, its OpenROAD flow, and the datasheet plots (several minutes of simulation):

    make logic
    make flow
    make plots

`bash .ci/run` builds everything from source, runs the tests and runs `signoff run` on each configuration in
`signoff/`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | line, common mode 0.1 V to VDD - 0.1 V |
| IBIAS | input | 10 µA into the pin |
| ITH | input | threshold reference current into the pin, 6.8 µA nominal |
| CLK | input | 100 MHz |
| RSTN | input | active low; hold it low for at least 2 µs after VDD reaches 1.62 V |
| WAKE | output | asserted after 4 decisions above the threshold, released after 16 below it |
| CAL_DONE | output | offset calibration finished |
| CAL_FAIL | output | calibration ended at code 00000 or 11111 with the residual still pointing out of the range; WAKE is held low |

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block |
| `layout/` | the Magic script that draws the preamplifier and its trim DAC, its extraction script, the finger folding step and the plot script |
| `rtl/` | the controller `wake_ctrl` in SystemVerilog |
| `benches/` | ngspice testbenches of the rows, and `crossings.toml` with the crossing corners |
| `measure/` | measurement scripts and command benches that turn bench output into figures |
| `model/` | the receiver's threshold, noise, offset and supply model and its command bench |
| `flow/` | the controller's OpenROAD flow bench, timing script and listening testbench |
| `signoff/` | sign-off configurations (`wakerx.toml` for the receiver, `preamp.toml` for the drawn core), locked limits and the pending list |
| `doc/` | datasheet and its plot script, design review, design notes, crossing corners |
| `tests/` | tests of the measurements, the model and the netlist folding, the controller's testbenches in `tests/logic/`, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
