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

All figures are from the schematic (no layout is drawn yet), from `signoff run signoff/wakerx.toml` in the CI run
(`bash .ci/run` on a clean clone, 2026-12-24) of commit fa403fb, whose circuits and benches are the ones
described here. Its last line was `SIGNOFF OPEN`: every row that failed is listed in `signoff/pending`. Offset and
PSRR rows run ten mismatch samples at each corner and common mode.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| WAKE delay, 100 mVppd, mid-rail, tt | ≤ 400 ns | 90.4 ns | tt | met |
| WAKE delay, 100 mVppd trapezoid, 0.1 V to VDD - 0.1 V | ≤ 400 ns | 120.4 ns | ss_cold, cmsel 0.25 | met |
| WAKE delay, 100 mVppd sine (project row) | ≤ 400 ns | 220.4 ns | ss_cold, cmsel 0 | met |
| WAKE assertions, 40 mVppd | 0 | 0 | every corner and common mode | met |
| WAKE assertions, 50 mVpp 10 MHz supply ripple | 0 | 0 | every corner and common mode | met |
| gm deviation from mid-rail, 0.15 V to VDD - 0.15 V | ≤ 20% (10% stretch) | 9.8% | ss_cold | met |
| Trimmed offset | ≤ 4 mV | 4.42 mV | tt, cmsel 0, sample 4 | **unmet**, listed in `signoff/pending` |
| Untrimmed offset (reported) | | 7.36 mV | | |
| Calibration cycles | ≤ 64 | 49.0 | every corner | met |
| PSRR at 10 MHz | ≥ 40 dB (50 dB stretch) | 32.7 dB | ff_hot, cmsel 0, sample 3 | **unmet**, listed in `signoff/pending` |
| Listening current of the transistors, tt | ≤ 900 µA | 346 µA | tt | met |
| CMFB phase margin | ≥ 45° | 48.4° | tt, cmsel 0 | met |
| FDP phase margin | ≥ 45° | 61.4° | ss_cold, cmsel 0 | met |
| Start-up, bias within 5% after the ramp | ≤ 2000 ns | 1053 ns | ss_cold | met |

The model's agreement row, the controller's logic bench, reset test, flow slack, violations and power rows are
not built yet and are listed in `signoff/pending`, as are the layout and the planted faults.

## Threshold

The threshold follows ITH·R_T/(A1·A2), where R_T is the replica resistor (two res_high_po halves, 24.7 kΩ at tt)
and A1·A2 is the gain from the pins to O2 (7.6 at tt, from the O2 swing at 40 mVppd). ITH is 6.8 µA. A sine burst
needs more amplitude than the trapezoid (2 ns edges) of the wake bench, because its envelope after squaring is
lower, so both shapes are run. The brackets below are the amplitudes between which WAKE first rises within
400 ns of the burst start, at a line common mode of VDD/2, from `signoff sim signoff/wakerx.toml wake --corner C
--at cmsel=0.5 --at vppd=...` (and `--at shape=1` for the sine), schematic.

| Corner | Trapezoid | Trapezoid with 50 mVpp ripple | Sine |
|---|---|---|---|
| tt | 55 to 60 mVppd | 55 to 60 mVppd | 75 to 80 mVppd |
| ss_cold | 60 to 65 mVppd | 60 to 65 mVppd | 85 to 90 mVppd |
| ff_hot | 50 to 55 mVppd | 50 to 55 mVppd | at most 70 mVppd (70 wakes; lower amplitudes not run) |

Each bracket means that the lower amplitude did not wake the receiver within 400 ns and the higher one did. At
tt, 55 mVppd with ripple woke it after 540 ns, outside the window.

## Run times

One short wake run (100 mVppd, ending 450 ns after the burst starts) takes 22.9 s of CPU time at ss_cold, and one
long run (40 mVppd, a 2 µs window) takes 48.4 s, each measured with `/usr/bin/time` on `ngspice -b` of the deck
that `signoff sim` wrote, with the sign-off tool's start-up file, alone on the machine. The whole of `bash .ci/run` took 29 min 21 s of wall time on 8 cores in the same CI run.

## Using it

You need the tools of the `chip` machine: ngspice 45 with XSPICE code models, Icarus Verilog 13, Python 3 with
NumPy and pytest, the SKY130 PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`, and `signoff`.
`signoff` is required: it judges every row of the specification, and only a last line of `SIGNOFF PASS` means
the receiver is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the receiver at the typical corner and print its WAKE delay:

    make wake-tt

Run the project's tests:

    make test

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
| CAL_FAIL | output | calibration ended at a code limit with every decision equal; WAKE is held low |

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block |
| `rtl/` | the controller `wake_ctrl` in SystemVerilog |
| `benches/` | ngspice testbenches of the rows |
| `measure/` | measurement scripts that turn bench output into figures |
| `flow/` | the controller's OpenROAD flow set-up and timing script |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review, design notes |
| `tests/` | tests of the measurements |
