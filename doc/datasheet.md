# magpie-wake wake-up receiver

magpie-wake is a signal-detect wake-up receiver for a network link chip, delivered as hard IP in SKY130. While the
link sleeps it watches the differential line and asserts WAKE when a 25 MHz burst of 100 mVppd or more arrives, at
any line common mode from 0.1 V to VDD - 0.1 V. A burst of 40 mVppd or less never wakes it. At reset release it
trims its own input offset with the line shorted at the preamplifier, and then listens with a 100 MHz comparator
and a digital wake filter.

The input stage is a complementary rail-to-rail pair in weak inversion. Feedback differential pairs steer one
bias current to whichever half the line's common mode allows, so the transconductance gm1, and with it the
threshold, stays nearly flat over common mode, and a PTAT share of the bias holds it flat over temperature. A
current limit under the N tail holds it to the shared current plus a fifth, less the share already handed to the P
half, so a common-mode step inside the hand-over band cannot turn the tail into a near short. The
preamplifier drives a resistively loaded gain stage, a squaring envelope detector with an RC filter, and a
StrongARM comparator. A replica squarer driven by ITH sets the threshold.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | analog and logic supply |
| VSS | supply | 0 V | ground |
| INP, INN | analog input | common mode 0.1 V to VDD - 0.1 V | line, AC signal up to a few hundred mVppd |
| IBIAS | current input | 10 µA into the pin | bias reference, flat in temperature |
| ITH | current input | 6.8 µA into the pin | threshold reference |
| CLK | digital input | VDD swing | 100 MHz comparator and controller clock |
| RSTN | digital input | VDD swing | active-low reset, starts calibration at its release |
| WAKE | digital output | VDD swing | asserted after 4 decisions above the threshold, released after 16 below it |
| CAL_DONE | digital output | VDD swing | asserted when the offset calibration has finished |
| CAL_FAIL | digital output | VDD swing | calibration ended at code 00000 or 11111 with the residual still pointing out of the range; WAKE is then held low |

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.80 | 1.98 | V |
| Temperature | 0 | 27 | 100 | C |
| Line common mode | 0.1 | | VDD - 0.1 | V |
| Line source impedance, each side | | 50 | | Ω |
| IBIAS | | 10 | | µA |
| ITH | | 6.8 | | µA |
| CLK frequency | | 100 | | MHz |
| RSTN low after VDD reaches 1.62 V | 2 | | | µs |

The receiver was simulated at three corners: tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and
capacitors high) and ff_hot (ff, 1.98 V, 100 C, resistors and capacitors low). The crossings that these three
leave out are listed in `doc/crossings.rst`.

## Electrical characteristics

The figures below are the worst over the common modes and mismatch samples that each row runs, from the CI run
of commit 9fae87f (`signoff run signoff/wakerx.toml` in `bash .ci/run` on a clean clone), unless the row names
another run. In the source column, *extracted* means that the preamplifier and its trim DAC were simulated from
their extracted layout while the bias cell, gain stage, envelope detector and comparator were simulated from
their schematics with estimated wire loads. *Model* figures come from the Python model in `model/`, whose
parameters come from block simulations at the same corner.

| Parameter | Conditions | tt | ss_cold | ff_hot | Limit | Source |
|---|---|---|---|---|---|---|
| WAKE delay | 100 mVppd trapezoid, cmsel 0 to 1 | 90.4 ns | 110.4 ns | 80.3 ns | ≤ 400 ns | extracted |
| WAKE delay | 100 mVppd sine, cmsel 0 to 1 | 120.4 ns | 150.4 ns | 100.4 ns | ≤ 400 ns | extracted |
| WAKE delay, ten mismatch samples | 100 mVppd trapezoid, cmsel 0 | | 110.4 ns | | ≤ 400 ns | extracted |
| WAKE delay, ten mismatch samples | 100 mVppd sine, cmsel 0 | | 160.4 ns | | ≤ 400 ns | extracted |
| WAKE assertions | 40 mVppd, 2 µs, cmsel 0 to 1 | 0 | 0 | 0 | 0 | extracted |
| WAKE assertions, ten mismatch samples | 40 mVppd, 2 µs, cmsel 1 (ff_hot also cmsel 0.5) | 0 (`make low-threshold-tt`) | | 0 | 0 | extracted |
| WAKE assertions | 50 mVpp 10 MHz ripple on VDD, idle line | 0 | 0 | 0 | 0 | extracted |
| gm1 deviation from its value at VDD/2 | 0.15 V to VDD - 0.15 V, 25 MHz | 3.69 % | 8.74 % | 4.79 % | ≤ 20 % | extracted |
| Untrimmed input offset | ten samples, cmsel 0, 0.5, 1 | 3.02 mV | 3.20 mV | 2.99 mV | | extracted |
| Trimmed input offset | ten samples, worst of three common modes | 2.81 mV | 2.37 mV | 2.85 mV | ≤ 4 mV | extracted |
| Calibration length | from RSTN release to CAL_DONE | 50 cycles | 50 cycles | 50 cycles | ≤ 64 | extracted |
| Path gain against the corner without mismatch | ten samples, calibrated at cmsel 0, 0.5, 1 | 0.942 | 0.934 | 0.952 | ≥ 0.8 | extracted |
| Differential PSRR at 10 MHz | ten samples, trimmed code | 49.8 dB | 46.0 dB | 50.5 dB | ≥ 40 dB | extracted |
| Listening current, transistors | 1.8 V, 27 C | 419 µA | | | ≤ 900 µA | extracted |
| Listening current, controller | 100 MHz, typical library corner | 60 µA | | | ≤ 100 µA | routed netlist |
| Start-up, bias within 5 % | after the supply ramp, cmsel 0.5 | 454 ns | 368 ns | 340 ns | ≤ 2000 ns | extracted |
| Start-up, bias within 5 % | after the supply ramp, cmsel 0.25, three samples | 585 ns | 682 ns | 420 ns | | extracted |
| Start-up, hand-over end before the earliest reset release | cmsel 0.25 and 0.5, three samples | 1385 ns | 1408 ns | 1515 ns | ≥ 500 ns | extracted |
| WAKE delay after power-up | 100 mVppd sine 0.7 µs after the reset release, cmsel 0.25 and 0.5, three samples | 140.4 ns | 170.4 ns | 120.4 ns | ≤ 400 ns | extracted |
| Power-up code against a settled calibration | cmsel 0.25 and 0.5, three samples | 0 | 0 | 0 | ≤ 1 code | extracted |
| WAKE assertions after power-up | idle line at cmsel 0.25 and 0.5, 1 µs ramp, RSTN released 2 µs later, three samples | 0 | 0 | 0 | 0 | extracted |
| CMFB phase margin | cmsel 0, 0.5, 1 | 49.7° | 58.9° | 48.6° | ≥ 45° | extracted |
| FDP phase margin | loops above 0 dB | 88.4° | 88.4° | 87.3° | ≥ 45° | extracted |

The calibration, offset and PSRR figures come from the receiver's own calibration: the controller runs in Icarus
beside the transistor comparator during a transient, and the offset or PSRR is then measured at the code it chose.
Two rows are not met, and they are listed in `signoff/pending`:

- A 200 mV step of the idle line's common mode with 20 ns edges, starting at cmsel 0.25 (inside the band where
  the input stage hands over between its N and P halves), wakes the receiver at tt and at ss_cold, where WAKE
  rises twice, and not at ff_hot. Inside that band far smaller steps woke it too on earlier circuits, down to
  37.5 mV at ss_cold (see "Aggressors that wake the part"). Keep the line's common mode still while the receiver listens, or leave the hand-over band
  (about 0.35 to 0.75 V) out of the line's idle levels.
- After a 0.6 V step of the line's common mode with 5 ns edges through the hand-over band, O1's common mode takes
  221.5 ns at ff_hot to return within 50 mV of its final value, against the project's 200 ns (193.1 ns at tt). At
  ss_cold it has not returned when the step ends 500 ns later: it lies at 359 mV, against 807 mV before the step.

## Wake threshold

The threshold at the input, in volts peak to peak, is

    Vth = 2 k · ITH · R_T / (A1 · A2)

where R_T is the replica resistor of the envelope detector, A1 = gm1·R1 is the preamplifier's gain and A2 the gain
stage's. The squarers' own spread cancels because the replica copies the signal squarer. k depends on the burst's
shape: about 1.16 for a trapezoidal burst with 2 ns edges and about 1.6 for a sine, because a sine carries less
energy at the same peak-to-peak amplitude.

The table gives the threshold at three common modes. *Transistors* is the amplitude at which the least of the
comparator's four decisions over one burst period turns positive, measured on the whole receiver at its
calibrated code with steady bursts and interpolated between three amplitudes. *Model* is the Python model
(`model/receiver.py`), which passes the burst through the path's large-signal transfer curves, its frequency
response and the envelope filter, and samples the result at the four clock phases. Both figures include the
comparator's offset while listening: the transistors decide through the comparator itself, and the model solves
at the trip point that a slow line ramp finds from the comparator's decisions on the same part. Both come from
`signoff sim signoff/wakerx.toml model --corner tt,ss_cold,ff_hot --samples 0 --at cmsel=0,0.5,1`, run by
`make plots` on a clean clone of commit b54e8ad (before the start-up aids, which carry no current at balance),
without mismatch. The model agrees with the transistors within
2.0 % everywhere, against the 10 % limit. Over corners and common mode the transistor thresholds spread by 1.15:1
(trapezoid) and 1.12:1 (sine).

| Corner | cmsel | Trapezoid, transistors | Trapezoid, model | Sine, transistors | Sine, model |
|---|---|---|---|---|---|
| tt | 0 | 54.4 mVppd | 54.5 mVppd | 73.6 mVppd | 74.1 mVppd |
| tt | 0.5 | 51.7 mVppd | 51.9 mVppd | 71.4 mVppd | 71.6 mVppd |
| tt | 1 | 49.9 mVppd | 50.1 mVppd | 69.0 mVppd | 69.0 mVppd |
| ss_cold | 0 | 57.1 mVppd | 57.9 mVppd | 77.5 mVppd | 79.0 mVppd |
| ss_cold | 0.5 | 52.3 mVppd | 52.9 mVppd | 71.9 mVppd | 72.8 mVppd |
| ss_cold | 1 | 49.9 mVppd | 50.7 mVppd | 69.1 mVppd | 70.0 mVppd |
| ff_hot | 0 | 54.9 mVppd | 54.5 mVppd | 73.6 mVppd | 73.4 mVppd |
| ff_hot | 0.5 | 54.8 mVppd | 54.6 mVppd | 75.0 mVppd | 74.8 mVppd |
| ff_hot | 1 | 52.9 mVppd | 52.7 mVppd | 72.5 mVppd | 72.2 mVppd |

Mismatch spreads the threshold by about 2.8 to 3.6 % (σ over ten samples, model with the comparator's listening
offset of each sample). The extreme cases at mean ± 3σ are project rows of `signoff/wakerx.toml`, from the CI run
of commit f6c9fa2; the tt row, which CI does not run, is from `make low-threshold-tt` on the circuits of the same
commit. Ten samples give σ to about ±25 %: the same rows gave 3.3 to 3.9 % on the draws of commit 61dc2c2, before
the preamplifier's device list changed, 5.2 to 5.6 % on those of commit b54e8ad, and 5.6 to 5.8 % on those of
commit 3b261be, before the drawn preamplifier's start-up aid changed the order of its extracted devices and so the
draws of every block.

| Corner | cmsel | Shape | Mean | σ | Mean - 3σ | Mean + 3σ | Limit |
|---|---|---|---|---|---|---|---|
| ss_cold | 0 | sine | 77.8 mVppd | 2.47 mVppd | | 85.2 mVppd | ≤ 100 mVppd |
| tt | 1 | trapezoid | 49.4 mVppd | 1.78 mVppd | 44.0 mVppd | | ≥ 40 mVppd |
| ff_hot | 1 | trapezoid | 51.7 mVppd | 1.45 mVppd | 47.4 mVppd | | ≥ 40 mVppd |

![Threshold against common mode](threshold_common_mode.png)

The threshold is highest at ss_cold and the lowest common mode, and lowest at the highest common mode, where
tt and ff_hot lie within 5 % of each other. A burst must exceed the threshold of its shape for at least four consecutive decisions (40 ns) to assert
WAKE, so the delay grows as the amplitude approaches the threshold.

![WAKE delay against amplitude](wake_amplitude.png)

## Model figures

These come from the same model bench runs (`make plots` on a clean clone of commit b54e8ad), at cmsel 0.5
unless stated. Noise figures are `.noise` estimates, because ngspice has no periodic noise analysis and its
devices are silent in a transient.

| Quantity | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| A1 (preamplifier) | 3.86 | 4.25 | 3.25 | block runs at 25 MHz |
| A2 (gain stage) | 2.01 | 2.04 | 2.00 | block runs |
| ITH·R_T (replica) | 171 mV | 189 mV | 154 mV | block runs |
| Envelope filter time constant | 63 ns | 75 ns | 53 ns | block runs |
| Input-referred noise, 1 kHz to 10 GHz | 153 µV rms | 141 µV rms | 186 µV rms | `.noise` estimate |
| Residual offset at the calibrated code | 0.81 mV | 0.80 mV | 0.90 mV | block runs, no mismatch |
| Trim step referred to the input | 1.62 mV | 1.59 mV | 1.79 mV | block runs |
| PSRR at 10 MHz, nominal | 56.2 dB | 55.0 dB | 56.1 dB | block runs |

## Idle margin

While the line is quiet, ENV - ENVREF sits below the comparator's trip by the idle margin. The model bench prints
it for each sample in three forms. In millivolts it is the trip less ENV - ENVREF at rest, less the small rise
that the detector's square law makes of the noise at O2. As a line amplitude it is the slow square line
differential that lifts ENV - ENVREF by the margin through the path's static gain and the squarers' law. A
25 MHz burst needs more than that, because the path loses gain at 25 MHz and the comparator samples the
envelope's ripple (compare the thresholds above). In units of σ it is the margin over the decision noise, the rms
sum of two `.noise` estimates referred to ENV - ENVREF: the detector's noise from 1 kHz to 10 GHz, and the
comparator's own noise.

The comparator's noise comes from a `.noise` run of the whole receiver that reports each device's share at the
output of the comparator's preamplifier (the resistively loaded pair ahead of the StrongARM). The comparator's
own devices are summed there and referred to ENV - ENVREF through the preamplifier's gain, which is the other
devices' noise at that output over their noise at ENV - ENVREF. The clock is parked low in that run, so the
StrongARM sits in reset and its own noise during a decision is not included. That noise reaches the input
divided by the preamplifier's gain.

Each row below is the worst of ten mismatch samples, which need not all be the same sample: ss_cold and ff_hot
from the CI run of commit f6c9fa2, tt from `make low-threshold-tt` on the same circuits (both run the model bench
with `--samples 10 --at transistors=0`, preamplifier and trim DAC extracted). Without mismatch the margin in σ changes by less than 0.6 % over
cmsel 0, 0.5 and 1 at each corner (the same command with `--samples 0 --at cmsel=0,0.5,1`).

| Quantity | tt, cmsel 1 | ss_cold, cmsel 0 | ff_hot, cmsel 1 |
|---|---|---|---|
| ENV - ENVREF noise, 1 kHz to 10 GHz | 303 µV rms | 273 µV rms | 352 µV rms |
| Comparator noise referred to ENV - ENVREF | 211 µV rms | 206 µV rms | 237 µV rms |
| Comparator preamplifier gain, least | 7.27 | 6.43 | 8.03 |
| Idle margin | 49.6 mV | 60.3 mV | 36.7 mV |
| Idle margin as a slow square line differential | 38.8 mVppd | 42.4 mVppd | 41.9 mVppd |
| Idle margin over the decision noise | 140 σ | 185 σ | 89 σ |

The project row `idle_margin_sigma` requires at least 9 σ on every sample at ff_hot, cmsel 1, where the margin
is least. The bar is the project's own, not the specification's. At 10^8 decisions a second, with every decision
counted as a chance of a false wake (a wake needs four in a row, so this overstates the rate), 9 σ of Gaussian
noise gives about one false wake in 2800 years of listening. The estimates leave out noise below 1 kHz, the
StrongARM during its decision and every disturbance that is not noise, so the false wakes that matter come from
the aggressors in the next section, not from the receiver's own noise.

## Aggressors that wake the part

`make aggressors` finds, at each corner, the smallest 10 MHz square ripple on VDD and the smallest step of the
idle line's common mode that wake the receiver. The ripple has 1 ns edges and is aligned to the clock, with the
idle line at cmsel 0, where the supply rejection is lowest. The step has 20 ns edges, goes towards mid-rail and
returns 1 µs later. The target runs the wake bench at four evenly spaced levels and then four bisection steps
below the first level that wakes, so each figure lies within 1/64 of its range (12.5 mV of ripple, 6.25 mV of
step). At each level the step starts from eight idle common modes, cmsel 0.1 to 0.45, and the level wakes when
any of them does, so its figure is that of the common mode that wakes most easily. A run whose CAL_FAIL rises
also counts as waking; none did.

| Corner | Supply ripple | Smallest waking step | Largest quiet step | Idle common mode that wakes |
|---|---|---|---|---|
| tt | no wake up to 800 mVpp | 143.75 mV | 137.5 mV | 0.50 V (cmsel 0.25) |
| ss_cold | no wake up to 800 mVpp | 37.5 mV | 31.25 mV | 0.60 V (cmsel 0.35) |
| ff_hot | no wake up to 800 mVpp | 181.25 mV | 175.0 mV | 0.46 V (cmsel 0.2) |

These come from `python3 -m measure.aggressors -j 4 --out build/aggressors`, the command of `make aggressors`,
on the circuits of commit f6c9fa2 (144 wake runs, 156 core-minutes, 42 minutes beside other runs on eight cores).
The target has not been run on the circuits of commit 9fae87f, whose shorter gates on the hand-over nodes and P
tail aids change the hand-over, so these figures are those of the earlier circuits.
At commit a794f9c, whose circuits are those of commit 3b261be, before the preamplifier's start-up aid and the
downward half of the envelope detector's, the target gave the same three steps. On the drawing of commit
1a42ae1, before the envelope detector's start-up aid, it gave 143.75, 31.25 and 181.25 mV, and before the N tail's
current limit, at commit ff9d1d6, 31.25, 12.5 and 43.75 mV. An 800 mVpp ripple takes VDD well outside its
operating range, and it did not wake the part either when it started 2.5, 5 or 7.5 ns after a clock edge
(`signoff sim signoff/wakerx.toml wake --corner tt,ss_cold,ff_hot --samples 0 --at vppd=0 --at shape=0 --at
cmstep=0 --at cmsel=0 --at ripple=0.8 --at shift=2.5n,5n,7.5n` at commit 80dc162). The step figures are set
by the preamplifier's hand-over between its N and P halves and change with it, so run `make aggressors` again
after any change to the preamplifier. While the receiver listens, keep the line's idle common mode outside the hand-over band (about
0.35 to 0.75 V), because inside it a step of 37.5 mV wakes the part at ss_cold.

## Setting ITH and IBIAS

IBIAS sets every tail current in the receiver. Feed it 10 µA into the pin from a source that is flat in
temperature; the PTAT share that keeps gm1 flat is made inside the macro. Only 10 µA has been simulated. The
threshold falls as IBIAS rises, because gm1 and the gain stage's transconductance both grow with it.

ITH sets the threshold through the replica: the threshold grows as ITH to the power 1.15 to 1.18, slightly
faster than ITH because the squarers leave their square-law range. Feed 6.8 µA, +14 % and -7.8 %, into the pin.
At 6.8 µA the lowest trapezoid threshold at mean - 3σ (44.0 mVppd, tt, cmsel 1) and the highest sine threshold
at mean + 3σ (85.2 mVppd, ss_cold, cmsel 0), from `make low-threshold-tt` and the CI run of commit f6c9fa2, lie
10.1 % and 14.8 % inside 40 and 100 mVppd. ITH may rise by 14.7 % before that sine threshold reaches 100 mVppd, or
fall by 7.9 % before that trapezoid threshold reaches 40 mVppd (with the power 1.165). The current that puts both
equally far inside is 6.99 µA, with about ±11 % either way; only 6.8 µA is simulated in the sign-off runs. These
margins rest on ten samples a corner, whose σ is known to about ±25 %: the draws of commit 3b261be, with σ of
5.6 to 5.8 %, left +6.9 % and -1.9 %, and a design that must hold on every draw should keep to those.

## Reset and calibration

Hold RSTN low for at least 2 µs after VDD reaches 1.62 V, so that the bias and the preamplifier's hand-over
between its N and P halves have settled before the calibration starts. On three mismatch samples at each corner,
with the idle line at cmsel 0.25 and 0.5, the start-up bench measures the bias within 5 % at most 0.68 µs
after the ramp and the hand-over ending at least 1385 ns before the earliest release this rule allows (CI run
of commit 9fae87f). RSTN passes a two-flop synchronizer. At its release the
controller shorts the preamplifier's inputs to the line's own common mode through a resistive divider, moves the
comparator onto the calibration followers and searches the 5-bit trim code, most significant bit first. Each
bit is decided by the majority of three comparator decisions, the first taken 60 ns after the trial code is
applied. CAL_DONE rises 50 clock cycles (500 ns at 100 MHz) after RSTN rises, and from then on the receiver listens. The line may
sit at its idle common mode during the calibration; a burst that arrives then is not seen until CAL_DONE.

If the code ends at 00000 or 11111, the controller applies it with the half step off and takes three more
decisions, so CAL_DONE rises after 59 cycles. If their majority says that the residual still needs a code beyond
the range, CAL_FAIL rises with CAL_DONE and WAKE is held low. A part whose best code is an end code and whose
residual points back into the range calibrates normally. Pulse RSTN low to calibrate again. RSTN may be pulsed at any time, and the outputs
return to their reset values at once (the reset test applies pulses as short as 2 ns).

After a power-up the preamplifier's P tail gate starts at VDD, its hand-over nodes at ground and the threshold
reference's replica near ground. At a line common mode inside the hand-over band only the part of the shared
tail current that the N replica cannot sink charges the hand-over nodes, so their gates are kept small. A start-up
aid in the preamplifier pulls the P tail gate down at about 9 V/µs while the P tail carries under half of the
share handed over to it, and a release aid lifts it while the P tail carries more than 1.25 times that share, as
after a line common-mode step up. An aid in the envelope detector moves the reference up or down while its
midpoint lies more than about 14 mV from the sensed common mode, and the reference's balance loop settles the
rest, so the reference has reached its balance when the power-up calibration ends. No aid carries current at
balance.

The start-up bench ramps VDD from 0 V in 1 µs through 1 Ω, with the line's common mode, IBIAS and ITH rising with
it, releases RSTN 2 µs after the ramp, and sends a 100 mVppd 25 MHz sine burst 0.7 µs after the release, about
0.2 µs after CAL_DONE. With the idle line at cmsel 0.25, inside the hand-over band at every corner, and at
cmsel 0.5, on three mismatch samples at each corner, the power-up code equals the code of a settled calibration
of the same sample on all 18 runs, WAKE rises 100.4 to 170.4 ns after the burst starts, no WAKE is asserted on the
idle line, and the reference's balance error (rmid - cmid) at CAL_DONE lies within 2.1 mV of its settled value
(CI run of commit 9fae87f). Without mismatch, at the twelve crossings of 1.62 and 1.98 V with 0 and 100 C at tt,
ss and ff with the line idle at cmsel 0.2 to 0.4, every power-up finds the settled code, wakes for the burst in
100.4 to 160.4 ns and keeps WAKE low on the idle line, and the hand-over ends 144 to 1999 ns before the earliest
release, under the project's 500 ns only at ff and ss, 1.62 V, 0 C, cmsel 0.4, where the share handed over is
about 0.3 µA; at cmsel 0, 0.1, 0.65 and 1 the same holds with the hand-over ending at least 1363 ns before it
(`doc/crossings.rst`). Slower ramps, longer resets and a reset released sooner than the rule above have not been
simulated.

| Output | During reset | After CAL_DONE |
|---|---|---|
| WAKE | low | high after 4 decisions above the threshold, low after 16 below |
| CAL_DONE | low | high |
| CAL_FAIL | low | high only if the calibration failed |

## Controller

The controller `wake_ctrl` (SystemVerilog, `rtl/wake_ctrl.sv`) was taken through the kit's stock OpenROAD flow on
the sky130_fd_sc_hd library, routed, and timed at the slow and fast library corners with a 5 % derate
(the flow bench in the CI run of commit f6c9fa2). Its search registers are clock-gated while the receiver
listens, so only the wake filter and the synchronizer run then.

| Quantity | Figure | Limit |
|---|---|---|
| Worst setup slack, slow and fast corners, 100 MHz | 4.20 ns | ≥ 0 |
| Worst hold slack, slow and fast corners | 0.095 ns | ≥ 0 |
| Routing DRC and antenna violations | 0 | 0 |
| Listening current at the typical library corner, 100 MHz | 60.3 µA | ≤ 100 µA |
| Failed checks of the testbenches on the routed netlist | 0 | 0 |

## Curves

Preamplifier gain A1 against the line's common mode (`doc/plots.py`, gm bench at each corner, preamplifier
extracted):

![gm against common mode](gm_common_mode.png)

Input offset before and after the receiver's own calibration, ten mismatch samples at each corner and calibration
common mode (the CI run of commit f6c9fa2). The untrimmed figure is taken at the calibration's common mode, the
trimmed one is the largest of the three common modes 0.1 V, mid-rail and VDD - 0.1 V, so it includes the offset of
the half that the calibration did not see and up to one trim step from the search:

![Offset before and after trim](offset_trim.png)

Differential PSRR of the preamplifier at its trimmed code against frequency, mismatch sample 1, common mode
0.1 V, the lowest-rejection common mode of the PSRR row:

![PSRR against frequency](psrr_frequency.png)

Layout of the preamplifier and its trim DAC, drawn from commit 9074e12 (`make layout`, then
`python3 layout/plot.py build/layout/preamp.gds doc/preamp_layout.png`):

![Preamplifier layout](preamp_layout.png)

Every plot but the layout is made by `doc/plots.py` (`make plots`), which runs the benches through `signoff sim`
into `build/plots` and writes the PNGs here. The offset plot reads the `values.csv` of a `signoff run`. The other plots were made on a clean clone of commit b54e8ad, whose circuits
differ from those described here only by the start-up aids of the envelope detector and the preamplifier, which
carry no current at balance, and by the drawing of the second; the offset plot comes from the CI run of commit
f6c9fa2.
