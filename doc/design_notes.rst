Design notes
============

Each entry records a design failure met while building the receiver, its cause and the fix. Figures come from
``signoff sim`` runs of the schematic at the corner named, or from operating-point runs of the bench decks that
``signoff sim`` wrote, as each entry says.

Threshold reference: PMOS copy out of headroom
----------------------------------------------

*Failure.* The first reference fed R_T from a PMOS copy of ITH at the top and an NMOS copy at the bottom, with
the midpoint of R_T tied to the sensed output common mode, so that only the mismatch of the two copies would flow
into the divider.

*Cause.* The top of R_T sits at the O2 common mode plus ITH·R_T/2, which is about 0.15 V under VDD. The PMOS copy
ran in triode there, so it gave less than ITH and the difference flowed into the common-mode divider, moving the
replica's common mode away from the signal squarer's.

*Fix.* A balance loop sets the PMOS gate so that the midpoint of R_T equals the sensed common mode; nothing flows
into the divider at balance.

Threshold reference: balance loop without gain
----------------------------------------------

*Failure.* With the first balance loop, ENVREF did not follow ITH: 0.9963 V at 10 µA and 0.9973 V at 7 µA at
tt (wake bench, ``signoff sim`` with ``--at ith=7e-6,8.5e-6``), and the trapezoid threshold sat between 60 and
70 mVppd at any ITH. An operating point of the same deck showed the midpoint of R_T 38 mV above the sensed common
mode at 5 µA and 74 mV below it at 14 µA, with the top of R_T held near 1.63 V.

*Cause.* Two faults. The pair's output device (XMbb) had its drain on a PMOS diode at VDD minus about 0.97 V and
its source at the common mode minus 0.75 V, so it ran in triode with 50 mV across it at tt and 10 mV at ss_cold.
And the pair drove a diode that was mirrored six times into R_T, so the split of its fixed 4 µA tail was set by
ITH/6: away from ITH = 12 µA the pair needed an input step of tens of millivolts to make that split.

*Fix.* The pair now has a mirror load, its output drives the PMOS gate directly and a 0.5 pF Miller capacitor
splits the two poles, so the split is balanced at every ITH. The pair is long and narrow (w=1 l=8) so that its
tail node sits low, and the PMOS source is wide (weak inversion) so that its gate sits high. Operating points at
5 to 14 µA put the midpoint within 1.5 mV of the common mode at tt and ff_hot and within 4 to 7 mV at ss_cold,
where the pair's output device is still just in triode. A version with a source follower between the pair and
the PMOS gate was tried and dropped: its load diode at VDD minus 1.1 V put the other side of the pair in triode
and the loop latched with the PMOS gate at 0 V. The common-mode sense capacitor and the loop capacitor now return
to VDD, so above the loop bandwidth the replica follows the supply as the O2 common mode does.

Bench trim searches lost their state
------------------------------------

*Failure.* The offset and PSRR benches failed with "no assignment found": the trim search never set a code.

*Cause.* In the ngspice control language a vector made by ``let`` belongs to the current plot, and each ``op`` or
``dc`` starts a new one, so the trial code and the common-mode values were gone when they were read.

*Fix.* The values are kept as ``set`` strings across the analyses.

Bench parameter read only by another parameter
----------------------------------------------

*Failure.* ``signoff sim`` refused the PSRR bench: the deck never used ``{cmsel}``.

*Cause.* The line common mode was a ``.param`` built from ``cmsel``, and the source read that parameter, so the
row's ``cmsel`` never reached an element line.

*Fix.* The common-mode source computes its value from ``cmsel`` itself, in the PSRR and offset benches.

Start-up probes read clock-edge currents
----------------------------------------

*Failure.* The start-up bench gave no figure at ff_hot: a bias line was "still outside its band before the
reference time", although its mean had been steady for more than a microsecond (``signoff sim`` of the startup
bench, all three corners).

*Cause.* Every probe current carried a spike at each 100 MHz clock edge, ±3 to 4% of the bias current at tt and up
to ±6% at ff_hot. It is the displacement current of the probe device's own capacitances as the supply bounces
through its source impedance, not a change of bias. Decoupling capacitors of 1 pF on each bias line, to the rail
of its devices' sources, were tried and left the spikes as they were. They also slowed the PTAT loop so that NBP
settled only after about 1.7 µs at ss_cold, so they were not kept.

*Fix.* The measurement applies the 5% band to the mean of each probe current over one clock period. With it the
lines settle within 0.72 µs (ff_hot) to 1.07 µs (ss_cold) of the end of the ramp, from the same runs.

Preamplifier CMFB out of range at ss_cold
-----------------------------------------

*Failure.* At ss_cold two of ten mismatch samples of the PSRR bench ended the trim search at code 31 with a
trimmed PSRR figure of 42 dB (``signoff sim`` of the psrr bench, three corners, ten samples). The operating point
of one of them had the O1 common mode at 0.23 V instead of 0.81 V, the gain stage cut off and O2 at VDD.

*Cause.* The common-mode loop can only add current at the top folding nodes, up to its tail current. At nominal
ss_cold it already added 78% of its tail, because the tail sits at 0.1 V and loses current there, and a sample's
mismatch asked for more than the rest. The output fell until the NMOS cascodes left saturation.

*Fix.* Two more PBC units of fixed top current per side (17 instead of 15), so that the loop's share at nominal is
39% at tt, 49% at ss_cold and 33% at ff_hot (operating points of the psrr deck without mismatch), and the failing
sample settles with O1 at 0.74 V.

PSRR at the low common mode (open)
----------------------------------

*Failure.* ``psrr_10mhz`` is 32.7 dB at ff_hot, cmsel 0, and 7 of 90 samples are under 40 dB: six at ff_hot and
one at ss_cold (39.4 dB), all at cmsel 0. The mid-rail and high common modes are above 52 dB in every sample (CI
``signoff run``; ``signoff sim`` of the psrr bench gave the same worst figure on another sample).

*Cause.* In one failing sample, the supply connection of groups of devices was moved in turn to a quiet copy of
VDD. Moving the PMOS tail together with its FDP replica tail and replica pair raised the figure to 51 dB. Moving
either alone lowered it to 21 to 22 dB, and moving the bias cell, the trim DAC, the folding sources, the cascode
bias, the CMFB reference or the input switches did not raise it. The tail and its replica track each other only
in part at 10 MHz, and the pair's mismatch turns the tail current's supply ripple into a differential signal.

*Attempt 1.* Tail and replica tail at l=1 (twice as wide): worst sample 34.4 dB at ff_hot cmsel 0, but the
stability bench's common-mode step no longer settled at ff_hot. Not kept.

Trimmed offset away from the calibration common mode (open)
-----------------------------------------------------------

*Failure.* ``offset_trimmed`` is 4.42 mV at tt for sample 4, calibrated at 0.1 V and measured at mid-rail; at
0.1 V the same sample is trimmed to 0.3 mV. Six of 90 figures are over 4 mV, at tt and ss_cold, and each comes
from calibrating on one half and measuring on the other, in either direction (CI ``signoff run``).

*Cause.* The trim is found while the PMOS half carries the signal. At mid-rail the NMOS half takes over, and the
difference between the two halves' offsets returns, up to 4.4 mV where the budget allowed 0.6 mV. The input
pairs' areas were chosen for 3σ(VosN - VosP) of at most 1.75 mV, so another mismatch that differs between the
halves adds to it, and it is not yet found. Not yet attempted.

Start-up bench: comparisons read as redirections
------------------------------------------------

*Failure.* The start-up bench printed ``cal_done_rose = 1.8`` at tt, the peak of CAL_DONE rather than a truth
value, and left a file named ``half_supply`` in its run folder.

*Cause.* In an ngspice ``let`` line, ``>`` redirects the output of the command, so ``let x = a > b`` set ``x`` to
``a`` and wrote to a file named ``b``. The test on CAL_DONE could therefore never be false, and a code read as
``floor(v/half_supply)`` returned 2 for a line at the full supply.

*Fix.* Comparisons in the control block use ``gt``, and the codes are read with it. The bench now also resets the
part 1.5 µs after the power-up calibration and compares the two codes (``startup_code``) and CAL_FAIL
(``startup_cal_fail``).

Preamplifier
============

The entries below cover the preamplifier's hand-over sinks, cascode bias, common-mode feedback and supply
rejection. Runs named ``signoff sim`` are of the schematic. Runs described as decks in ``build/`` were made
outside the project's configuration, from the headers that ``signoff sim`` writes, and are not kept.

Offset budget
-------------

The trimmed offset must stay under 4 mV after the receiver's own calibration at one common mode and a move to
any other. The terms are added linearly.

.. list-table::
   :header-rows: 1

   * - Term
     - Budget (mV)
     - Estimate (mV)
   * - Half an LSB of the trim DAC
     - 1.0
     - 1.0
   * - Comparator and kickback, referred to the input
     - 0.5
     -
   * - The other half's offset after a move of common mode
     - 0.6
     -
   * - Hand-over balance sinks, 1σ
     - 0.5
     - 0.38
   * - Settling at the last decision
     - 0.5
     -
   * - Total
     - 3.1
     -

The sink estimate comes from a deck of 60 copies of each mirror at tt with the kit's mismatch on (one op, drains
at 0.3 V): the difference between the two sinks of a pair has σ of 0.135 µA for XMbt1/2 and 0.151 µA for
XMbb1/2. Both reach the output as a differential current, so the input sees 0.20 µA over gm1. gm1 is A1/R1, with
A1 = 3.9 from ``signoff sim signoff/wakerx.toml gm --corner tt`` and R1 = 7.34 kΩ from an op of XR1p at tt, which
gives 0.53 mS and 0.38 mV σ. The same deck gave 1.16 mV σ for the first cut's sinks.

Offset budget at measured sigma
-------------------------------

The table gives each term of the trimmed offset at ss_cold and mid-rail, where the calibration's code error is
largest, from the thirty samples of ``make cal-30`` at commit c965015 (``signoff sim signoff/wakerx.toml offset
--corner ss_cold --samples 30 --at cmsel=0.5 -j 2``). The trim step is 1.6 mV at the input there, from the
operating points at the trial codes of samples 3 and 7. The terms are not independent, so the total is the
row's own figure, not a sum.

.. list-table::
   :header-rows: 1

   * - Term
     - Budget line (mV)
     - Measured σ (mV)
     - 3σ (mV)
     - Source
   * - Half a trim step (uniform, LSB/√12)
     - 1.0
     - 0.46
     - 0.8 (bound)
     - trim step of the trial operating points
   * - Code error against the ideal search
     - 0.5
     - 0.82
     - 2.5
     - ``code_diff`` σ of 0.51 codes, values -1 to 1
   * - Offset at the calibration common mode (the two above together)
     -
     - 0.82
     - 2.5
     - offset at 0.81 V after trim
   * - The other half's offset after a move of common mode
     - 0.6
     - 0.60
     - 1.8
     - offset at 0.1 V and 1.52 V less that at 0.81 V, largest 2.20 mV
   * - Hand-over balance sinks
     - 0.5
     - within the line above
     -
     - estimate 0.38 mV σ (section above); the sinks act in one half only
   * - Settling at the last decision
     - 0.5
     - 0.5 and -2.0 in two samples
     -
     - input gates' transient after SHORT (see "Input gates settle slowly after SHORT")
   * - Trimmed offset, worst of three common modes
     - 4.0
     - 0.65 (mean 1.12)
     - 3.07 (mean + 3σ)
     - ``offset_trimmed_3sigma``, largest 2.34 mV

``make cal-30`` printed every row as met: ``offset_trimmed`` 2.34 mV at most (sample 23), ``offset_trimmed_3sigma``
3.07 mV, ``calibration_code_error`` -1 to 1, and an untrimmed offset of 0.001 to 3.25 mV.

With the shorting switches XMtcg* ten times wider (the drawing of commit 1a42ae1, "Input gates settle slowly
after SHORT" below), the same target gave ``calibration_code_error`` 0 on all thirty samples,
``offset_trimmed`` 1.80 mV at most (sample 22), ``offset_trimmed_3sigma`` 1.85 mV and an untrimmed offset of
0.026 to 2.06 mV. The code error line is then met; the settling at the last decision was not measured again, but
it no longer turns a decision in any of the thirty samples. The figures of the table above are those of commit
c965015, before the wider switches.

At commit c965015 the code error was three times its line and the settling at the last decision four times its
line in sample 7, so the row was met by the margin of the other terms. The code error and the settling error are one effect, the
input gates' transient after SHORT (below); the trim step's own settling within a trial adds less than 0.05 mV
at the last decision.

Every corner and calibration common mode of ``offset_trimmed`` holds the 3σ row, from ``signoff sim
signoff/wakerx.toml offset --samples 10 -j 2 --corner tt,ss_cold,ff_hot --at cmsel=0,0.5,1`` at commit c965015.
The row shares these 90 runs with ``offset_trimmed``, ``calibration_code_error`` and ``path_gain_mismatch``, so it
costs no CPU time. The 680 ns calibration transient raised the bench's CPU time from 1531 s to 1619 s over the 90
runs (the CI run of commit 7db642c against this run, on a loaded machine).

=========  =====  ==============  ===================  ==============  ===========
Corner     cmsel  Mean (mV)       Mean + 3σ (mV)       Largest (mV)    Code error
=========  =====  ==============  ===================  ==============  ===========
tt         0      0.87            2.14                 1.89            0
tt         0.5    1.24            3.37                 2.39            -1 to 1
tt         1      1.08            2.88                 2.28            0 to 1
ss_cold    0      0.89            2.05                 1.74            0
ss_cold    0.5    1.18            3.32                 2.34            -1 to 1
ss_cold    1      1.15            3.30                 2.34            0 to 1
ff_hot     0      1.19            3.72                 2.38            0
ff_hot     0.5    0.83            1.93                 1.52            0
ff_hot     1      0.83            1.93                 1.52            0
=========  =====  ==============  ===================  ==============  ===========

The largest untrimmed offset of these runs is 3.34 mV (ss_cold, cmsel 0, sample 6), and the trim range is 15.5
steps, about 25 mV, on either side.

Hand-over sinks: mismatch that calibration cannot remove
--------------------------------------------------------

*Failure.* The balance sinks XMbt1/2 and XMbb1/2 carry current only while the P half works, so their mismatch is
an offset that appears and disappears with common mode. The first cut's units (w=4 l=1 and w=5.16 l=1, five per
side) gave 1.16 mV σ at the input, more than twice the budget line.

*Cause.* Short units at a high gm/I, 20 to 26 µm² per side.

*Fix.* Every device on kk is now a long unit (w=2 l=4, or w=2.58 l=4 for the P ratio) at 2.5 µA: ten per side for
each sink, two for the diode XMk2 and two for XMk3, so the ratios are unchanged and the units can be placed with the
folding sources. The estimate is 0.38 mV σ. The longer diode raised kk from 0.69 V to 0.81 V at ss_cold and the
stack no longer fitted under VDD: at 0.15 V common mode A1 fell to 0.95 and O1 sat at 1.52 V. The upper stack
diode XMk1 is now w=40 l=1, which brings tnd back to 1.49 V (1.51 V in the first cut). XMbb1 keeps 0.30 V across
it at ss_cold and 0.15 V common mode against a VDSAT of 0.16 V (op of the gm deck). ``gm_dev_pct`` is 5.4 % at
ss_cold, 6.1 % at tt and 7.7 % at ff_hot with these sinks (``signoff sim signoff/wakerx.toml gm``). With every change of this
block in place, ``signoff sim signoff/wakerx.toml offset --corner tt --samples 10 -j 2 --at cmsel=0`` gives a
worst trimmed offset of 1.91 mV (sample 5) where the first cut's CI run had 4.42 mV at tt and cmsel 0. The other
corners and common modes of ``offset_trimmed`` were not rerun.

Cascode bias out of control at ss_cold
--------------------------------------

*Failure.* vcp sat at 0.077 V at ss_cold, so XMvpb was in triode and the cascode gate was simply grounded; the top
folding nodes were wherever the cascode's VSG put them (1.29 V at ss_cold, 1.54 V at ff_hot).

*Cause.* XMvp (w=0.42 l=6 at 1 µA) is deep in strong inversion, and XMcp1/2 at w=20 need 1.21 V of VSG at ss_cold
with their body at VDD.

*Fix.* The cascodes are w=60 and XMvp is l=4. vcp is now 0.16 V at ss_cold and 0.63 V at ff_hot, the folding
nodes sit 0.32 to 0.41 V under VDD. On a 100 mVppd burst at ss_cold the gm bench prints an O1 swing of 204 mV
at 0.15 V and 196 mV at mid-rail, with at least 0.41 V across the PMOS cascodes and 0.39 V across the NMOS
cascodes, against VDSAT of about 0.12 V (``signoff sim signoff/wakerx.toml gm --corner ss_cold``, final circuit). Tying the cascodes'
bodies to their sources was tried first: it gave the same bias, but the n-well capacitance at the folding nodes
cut the CMFB margin to 26 to 39° at ss_cold (``signoff sim signoff/wakerx.toml stability --corner ss_cold``), so it
was not kept.

O1 common mode lost on a line common-mode step
----------------------------------------------

*Failure.* ``signoff sim signoff/wakerx.toml wake --corner ff_hot --samples 0 --at cmsel=0 --at vppd=0 --at
cmstep=0.2`` woke the receiver at 70 ns (``cmstep_nowake``). A deck in ``build/`` with the preamplifier, its gain
stage load and the same step (0.1 V to 0.3 V, 20 ns edges, ff_hot) showed O1's common mode falling from 1.11 V to
0.21 V on the way up and rising to 1.88 V on the way back.

*Cause.* No hand-over takes place at 0.3 V. The P tail current fell from 83 µA to 42 µA during the rising edge and
rose to 129 µA during the falling one, because the tail gate tp moved by 47 mV. The replica pair XMrp1/2 (80 µm²
of gate each, partly in triode) couples the input gates into tpd and tp, and the P tail gate had only its own
gate capacitance to VDD to hold it. The CMFB could not absorb the difference: at ff_hot and low common mode it was
already at the bottom of its range (O1 at 1.11 V against 0.99 V) and could add at most 10 µA per side.

*Fix.* The replica pair is w=40 l=0.25 (a quarter of the gate area at the same W/L), a 1.46 pF MIM capacitor
holds tp to VDD, the CMFB tail is 20 µA and the fixed top current XMf1/2 is 13 units instead of 17. The step deck
now gives 0.91 V to 1.25 V around 1.05 V, and the wake run above gives no wake (``env_peak_v`` 1.10 V against
1.33 V). The CMFB margin is 46 to 66° over the three corners and the eight band points
(``signoff sim signoff/wakerx.toml stability``). Two stronger CMFB versions were tried. A 2:1 output mirror with
5 fixed units held O1 within 0.12 V but left 9 to 30° of margin. A pair in strong inversion (w=2 l=1) to lower
the loop gain left the tail at about 0.1 V at ss_cold, and the loop lost all gain there (the stability bench then
reported no crossing). Note that the stability bench's own step (0.6 V in 5 ns through the hand-over) still
takes O1's common mode from 0.06 V to 1.93 V at ff_hot, because the kk node and the FDP loops are slower than
that edge.

Supply rejection at the low common mode: P tail gate
----------------------------------------------------

*Failure.* ``psrr_10mhz`` was 32.7 dB at ff_hot and cmsel 0 (see "PSRR at the low common mode" above).

*Cause.* The earlier entry found that the ripple enters through the P tail and its FDP replica together. The tail
gate tp is held by the P tail's own gate capacitance to VDD and by the replica pair's channel capacitance to the
quiet input gates, so at 10 MHz tp follows VDD only in part, the tail VSG carries ripple, and the pair's mismatch
turns the tail current's ripple into a differential signal. The same coupling moved tp by 47 mV on a line
common-mode edge (previous entry).

*Fix.* The fixes of the common-mode step entry act on this path: the replica pair has a quarter of its gate area,
and a 1.46 pF MIM capacitor ties tp to VDD, so tp follows the supply. With ``signoff sim signoff/wakerx.toml psrr
--corner ff_hot --samples 10 -j 2 --at cmsel=0`` the worst sample is 44.7 dB (10 samples from 44.7 to 64.1 dB). The
same run with the capacitor removed and everything else kept gave 41.3 dB (41.3 to 73.4 dB), so the capacitor
is worth about 3 dB on the worst sample. The rest came with the other changes of this block since the first cut
(smaller replica, sinks, cascode bias, CMFB), which were not separated by a run. With the same options the worst sample
is 56.1 dB at ss_cold and cmsel 0, 56.3 dB at tt and cmsel 0, and 57.6 dB at ff_hot and cmsel 1. The other
corner and common-mode pairs of the row were not rerun.

O1 common mode on a step at the high common mode
------------------------------------------------

*Failure.* The step deck of the previous entry at ff_hot from 1.88 V down by 0.2 V and back takes O1's common
mode from 0.98 V to 1.26 V and then down to 0.61 V (the first cut: 1.58 V and 0.34 V). The N half has the same
structure as the P half, with the N tail gate tn held by the tail's gate capacitance and coupled to the input
gates by the replica pair XMrn1/2.

*Attempt.* The N replica pair at w=7.5 l=0.5 with a 1.46 pF MIM capacitor from tn to VSS held O1 within 0.93 V
to 1.03 V on that step, but the stability bench found the CMFB loop without gain at 0.55 V and 0.60 V at every
corner (``cmfb_pm_deg`` 0): the shorter replica no longer matches the main pair's threshold, the N half turns on
at another common mode and O1 leaves the CMFB's range inside the hand-over band. The capacitor alone gave 0.78 V
to 1.13 V with the CMFB margin unchanged (46.5° at tt), but the settling of the stability bench's step grew from
87 ns to 129 ns at tt. Neither was kept, because the receiver does not wake on that step without them: ``signoff sim
signoff/wakerx.toml wake --corner ff_hot --samples 0 -j 2 --at cmsel=1 --at vppd=0 --at cmstep=0.2`` gives no wake
(``env_peak_v`` 1.17 V against ``envref_v`` 1.12 V).

O1 common mode on a line common-mode step inside the hand-over band
-------------------------------------------------------------------

*Failure.* ``signoff sim signoff/wakerx.toml wake --corner ff_hot --samples 0 -j 2 --at cmsel=0.25 --at vppd=0
--at cmstep=0.2 --at shape=0 --at shift=0 --at ripple=0`` woke the receiver 70 ns after the step from 0.545 V to
0.745 V (``cmstep_nowake``). The same command woke it at tt (70 ns) and at ss_cold (90 ns).

*Cause.* The figures below come from a deck in ``build/`` with the bias cell, the preamplifier (schematic, code
16, no mismatch) and its gain stage load, the line through 50 Ω per side and the wake bench's step (200 mV, 20 ns
edges). At ff_hot and 0.545 V the N half carries the whole shared current, but its tail runs in triode with 33 mV
across it, and the FDP holds tn at 0.65 V to keep 65 µA flowing. On the rising edge the tail leaves triode, and
its current rises to 116 µA before the loop has lowered tn by 73 mV, about 30 ns later. The tn line carried the
tail's 100 µm² of gate, and only the replica's tenth of the surge discharges it. The extra 25 µA a side is drawn
from up and un, the CMFB can return less than 10 µA of it, and O1's common mode fell from 0.98 V to 0.21 V.

At tt (0.50 V) and ss_cold (0.455 V) the idle point lies inside the band. At tt the P tail carries 47 µA and the
N tail 13 µA with 0.7 mV across it, and tnd sits at the stack height of 1.40 V where the N tail needs about
0.62 V in saturation. The step turns the N tail into a near short, 213 µA at the middle of the edge, so up and un
collapse and O1's common mode stays under 0.1 V for about 100 ns. kk (about 3.5 pF of sink gates, discharged by
XMk2 alone) and tp (held by XCtp) then hand the current back over several hundred nanoseconds.

*Attempt 1.* XMtn and XMrtn are w=2.5 l=0.25, the same W/L at a sixteenth of the gate area, so the FDP
follows the edge. On the deck at ff_hot and 0.545 V, O1's common mode stays within 0.86 V to 1.10 V (w=5 l=0.5
gave 0.73 V to 1.14 V, w=3.5 l=0.35 gave 0.82 V to 1.11 V). The failing command above no longer wakes
(``env_peak_v`` 1.106 V against ``envref_v`` 1.118 V), and neither does it at cmsel 0 and 0.65 at ff_hot. At tt
and ss_cold it still wakes at 70 ns and 90 ns, and the deck gives a minimum of 0.06 V and 0.04 V.
``signoff sim signoff/wakerx.toml stability --corner C -j 2`` gives these figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - CMFB margin (°)
     - FDP margin (°)
     - Step settling (ns)
     - Step peak (mV)
   * - tt
     - 60.6
     - 75.6
     - 58.7
     - 13.1
   * - ss_cold
     - 71.8
     - 75.1
     - 15.1
     - 11.1
   * - ff_hot
     - 58.9
     - 76.5
     - 60.3
     - 12.2

``gm_flatness`` is 7.9 % at tt, 5.5 % at ss_cold and 11.8 % at ff_hot (``signoff sim signoff/wakerx.toml gm
--corner C -j 2``). At ff_hot the schematic gives 11.6 % against 8.6 % before the change (the same command with
``--schematic``). ``signoff run signoff/preamp.toml`` is DRC and LVS clean with the new tails. Not kept: it mends ff_hot alone, the
row still fails at tt and ss_cold, and it raises the gm deviation at ff_hot from 8.6 % to 11.6 % on the
schematic, past the 10 % stretch goal. Its effect on supply rejection was not run.

*Attempt 2.* A MIM capacitor of 22 µm or 32 µm a side across XMk1 (tnd to kk), with the tails of attempt 1, to pull kk
down with tnd. On the deck at tt kk fell within 20 ns, but the capacitor loads tnd, the N surge lasted longer and
O1's minimum was 0.057 V and 0.046 V. Not kept.

*Attempt 3.* A lower tail W/L (w=2.5 l=1 and w=5 l=1, ten units) to lower the triode conductance at the stack
height. On the deck at tt the minimum was 0.050 V and 0.045 V, and at ff_hot 0.17 V and 0.26 V, because the band
moved up onto 0.545 V. A shorter XMk1 (w=20 l=0.5, w=10 l=0.25) to lighten tnd gave 0.067 V at tt, and a 40 µA
CMFB tail without the tail change gave 0.61 V at ff_hot with O1's idle common mode raised to 1.07 V. None was
kept.

The attempts below used the same deck in ``build/`` (schematic, code 16, no mismatch) at tt, ss_cold and ff_hot,
cmsel 0.25, and ``signoff sim signoff/wakerx.toml wake --schematic --corner tt,ss_cold,ff_hot --samples 0 --at
cmsel=0,0.25,0.5,0.65,1 --at vppd=0 --at cmstep=0.2 --at shape=0 --at shift=0 --at ripple=0`` for the wake count
(15 runs).

*Attempt 4, kept.* A current limit under the N tail and under its replica (XMln and XMlr on the gate vl). The limit's
diode XMld carries the shared current plus a fifth (XMlc and XMlp) less the share already handed over (XMkc, a copy
of XMk2), so on a common-mode rise the N tail can exceed its share by at most a fifth of the shared current before kk
has fallen. At tt the N tail now peaks at 22.6 µA on the edge against 213 µA, and O1's common mode falls to 0.24 V
instead of 0.07 V. On the schematic ff_hot no longer wakes, but tt and ss_cold still do at cmsel 0.25 (2 of 15
runs); with the preamplifier drawn and extracted all three corners still wake there (3 of 15, the CI run of commit
b54e8ad). The smallest waking idle step grows from 31.25, 12.5 and 43.75 mV to 143.75, 31.25 and 181.25 mV at tt,
ss_cold and ff_hot (``make aggressors``, design notes on the aggressor search). At tt the
N half still draws up to 10 µA a side more while kk holds the P share, which is as much as the CMFB can return, and
O1's common mode integrates the rest on about 0.25 pF. At ss_cold the P half drops out at the top of the band (its
tail falls from 53 µA to 25 µA) while the limit holds the N half back, so fp is pulled down and O1 follows. The limit
leaves the CMFB margin on the schematic as it was (25.6° to 28.3° against 25.7°, ``stability --schematic``) and
raises the FDP margin to 88.7°.

*Attempt 5.* With attempt 4, two catchers, NMOS pairs that compare the centre tap cmt with vref ± 0.083 VDD
(taps of the CMFB divider) and source or sink up to 20 µA at up and un outside that window. tt and ff_hot passed
14 of 15 runs; ss_cold at cmsel 0.25 still woke, with O1 at 0.13 V, because fp collapses with the P half and a
source at up cannot lift it. Outputs at fp and fn as well, at twice the gain, made the two catchers oscillate
against each other at tt (O1 between 0.41 V and 1.52 V).

*Attempt 6.* The same catchers acting on kk, so that O1's common mode speeds up the hand-over itself: the low one
sinks from kk, the high one sources into it. With a window of ± 0.055 VDD all 15 runs passed, but the catchers leak
about 1.5 µA each way inside the window, which makes a second common-mode loop through kk's 3.5 pF, and the CMFB
margin on the schematic fell to 4.5° to 12.6°. At ± 0.07 VDD and ± 0.083 VDD the margin was 14.5° to 22.3° and
21.5° to 29.8°, and ss_cold at cmsel 0.25 woke again. A threshold of 3 µA in the catchers' outputs stopped the leak,
but the outputs then started from zero current and came too late (O1 at 0.12 V to 0.15 V at ss_cold). A second
CMFB output into fp and fn (a 30 µA tail) left ss_cold waking and drove the CMFB margin to −23°. After the 0.6 V
step of the stability bench the catchers of ± 0.083 VDD held O1's common mode in an oscillation between 0.74 V and
1.38 V at ff_hot for the whole 500 ns, so no catcher was kept.

*Still open.* With the limit, the tail can no longer become a near short, but the hand-over of kk and tp still takes
several hundred nanoseconds, and O1's common mode follows the current imbalance of that time. tt and ss_cold at
cmsel 0.25 still wake. A fix needs the P share to leave as fast as the N half arrives, and the N half to be allowed
in as fast as the P half drops out at ss_cold, which the replica's one-way hand-over cannot do; a current switch
that moves one tail current between the pairs is the change still to try.

PSRR stretch goal at ff_hot, cmsel 0 (not kept)
-----------------------------------------------

*Failure.* The 50 dB stretch goal of ``psrr_10mhz`` is missed at ff_hot, cmsel 0, where the P half carries the
signal and the P tail's VSG sees the ripple (worst 48.0 dB on the extracted layout in the CI run of commit
7db642c, 8 of 90 samples under 50 dB). With the N tail's limit and the new drawing the CI run of commit b54e8ad gives 49.97 dB,
with 1 of 90 samples under 50 dB.

*Attempt.* XCtp at four units instead of two (7.2 pF on tp). ``signoff sim signoff/wakerx.toml psrr --schematic
--corner ff_hot --samples 10 -j 2 --at cmsel=0`` on the working tree of branch stack gave a worst of 57.07 dB
against 56.52 dB with two units. Half a decibel on the schematic would not close the 2 dB gap of that layout's extracted netlist,
and two more units add 1,800 µm², so the change was not kept and the extracted run was not made.

Preamplifier CMFB out of range in the P half at ss_cold
-------------------------------------------------------

*Failure.* ``signoff sim signoff/wakerx.toml offset --corner ss_cold --samples 14 -j 2 --at cmsel=0.5`` on the
extracted preamplifier gave sample 7 a normal calibration at 0.81 V (code 16, 0.69 mV trimmed) but a gain of 1.92
from the pins to C2P - C2N at 0.1 V, where the other samples gave 6.46 to 7.52. The bench reads the gain at three
common modes only. Operating points of the same deck at code 16 give 0.49 at 0.2 V, 0.045 at 0.3 V, 0.0018 at
0.5 V and 0.0023 at 0.6 V, and 7.62 again at 0.7 V, so the part loses its path wherever the P half carries the
signal.

*Cause.* The figures below are operating points of the run's own deck, copied with prints added, at 0.1 V and
code 16. Sample 8 is a good sample with the same code.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Sample 7
     - Sample 8
   * - O1 common mode (vref 0.81 V)
     - 0.557 V
     - 0.775 V
   * - CMFB tail node ct, tail current
     - 45 mV, 12.5 µA
     - 62 mV, 14.7 µA
   * - XMc2 current, cmg
     - 12.4 µA, 0.227 V
     - 8.8 µA, 0.280 V
   * - XMcf1 and XMcf2
     - 9.6 and 9.8 µA
     - 7.8 and 7.5 µA
   * - tnd, kk
     - 1.495 V, 0.764 V
     - 1.483 V, 0.756 V
   * - sp, tp
     - 1.039 V, 0.564 V
     - 1.036 V, 0.567 V
   * - up (VDD - up)
     - 1.305 V (0.31 V)
     - 1.311 V (0.31 V)
   * - fp, XMcn1 VDS against VDSAT
     - 0.294 V, 0.26 V against 0.09 V
     - 0.284 V, 0.49 V against 0.09 V
   * - A1 at 1 kHz
     - 3.87
     - 3.68

The hand-over stack, the P tail and the cascodes sit where they do in the good sample, and A1 is intact. What
differs is the current the CMFB must add at the top folding nodes. In sample 7 the kk mirror gives its sinks about
4 % more than the P tail and the fixed top sources take off (XMbb1 27.7 µA against 26.2 µA from the P pair, where
sample 8 has 25.5 against 25.0 µA), and its PTAT share is 8 % higher, so it asks 9.6 µA a side against 7.8 µA. Over
the fourteen samples that share is 7.1 µA with σ 1.35 µA at 0.1 V. At ss_cold the loop could not give more than
about 9.7 µA a side. vref is VDD/2 = 0.81 V and XMc2 needed 0.77 V of VGS, so its tail had 45 to 70 mV across it
and gave 12 to 15.7 µA of its 20 µA. XMcf1/2 (w=1) had 0.31 V across them against a VDSAT of 0.33 to 0.37 V, so
the output mirror passed on 0.77 of the diode current. Once the share is out of reach, O1's common mode is set by
the current balance alone. It fell to 0.56 V at 0.1 V and to 0.29 V at 0.5 V, the gain stage's tails left
saturation and A2 collapsed. Note that O1 moves by 12 to 25 mV per µA of share even inside the range, because that
is 1/Gm of the CMFB pair. With extra current drawn from up and un at nominal ss_cold, 0.1 V, O1 fell from 0.80 V
to 0.69 V at 3 µA and to 0.29 V at 4 µA.

It is the circuit's only DC state, not a wrong operating point of the solver. A transient of the same deck ramps
the line from 0.1 V to 1.52 V in 40 µs and back (35 mV/µs, code 16, a 2 MHz tone of 2 mVpp differential to read
the gain), and it follows the operating points both ways: gain 0.02 to 1.7 from 0.1 V to 0.55 V up and down, 7.6 to
8.0 above 0.7 V. A part that follows the line into the P half lands in this state.

The earlier draw that gave 0.0017 at 0.81 V and 0.0002 at 1.52 V (entry "Balance amplifier offset") had its gain
pinned at the order this sample shows at 0.5 V, so it was most likely the same failure in the N half, where the
share is about 1 µA higher. It cannot be rerun, because the flat extraction changed the draws.

*Fix.* The CMFB pair XMc1/2 is four units of w=4 l=0.5, so XMc2's VGS falls and the tail keeps 0.11 to 0.12 V at
ss_cold. XMc3 and XMcf1/2 are w=2, so the mirror passes on 0.81 of the diode current there. The fixed top current
XMf1/2 is 12 units instead of 13, which raises the share by about 1 µA at every corner: at ff_hot and 0.1 V the loop
runs near the bottom of its range, with 3.8 to 8.5 µA a side over ten samples of ``offset --corner ff_hot
--samples 10 --at cmsel=0`` before the change. With all three changes, at 0.1 V and without mismatch, O1 falls by
0.13 V with 7 µA drawn from each top node at ss_cold and is lost at 8 µA (0.11 V at 3 µA and lost at 4 µA
before). At ff_hot it rises by 0.11 V with 5 µA pushed in and is lost at 6 to 7 µA (0.11 V at 4 µA and lost at 5
to 6 µA before). On sample 7's own draw (its extracted netlist with these sizes) the gain at 0.1 V is 7.05 with O1 at
0.76 V, and the ramp above gives 7.05 to 7.87 both ways except at the hand-back described below.

The layout follows (``make layout``, ``Mc12``, ``Mc3``, ``Mcf`` and ``Mf`` in the size table). ``signoff run
signoff/preamp.toml --only drc,lvs,pex`` is clean, the block takes 130,800 µm² and carries 6.45 pF of wiring.
The redrawn block numbers its devices in another order, so its mismatch draws are not those of the failing run.
Every figure below is on the extracted preamplifier unless it says otherwise. The gain ratio is the least of each
sample's three gains over the corner's least without mismatch (6.93 at ss_cold and 6.92 at ff_hot, ``offset
--samples 0``).

=====================================================================  ==========================================
Run (``signoff sim signoff/wakerx.toml``, ``-j 2``)                     Result
=====================================================================  ==========================================
``offset --corner ss_cold --samples 14 --at cmsel=0.5``                 gain ratio 0.90 to 1.09, trimmed 0.21 to
                                                                        2.23 mV, ``code_diff`` -1 to +1
``offset --corner ss_cold,ff_hot --samples 10 --at cmsel=0,0.5,1``      gain ratio 0.93 (ss_cold) and 0.94
                                                                        (ff_hot) at least, trimmed at most
                                                                        2.19 mV, ``code_diff`` -1 to +1
``stability --corner tt,ss_cold,ff_hot``                                CMFB margin 50.2°, 52.8° and 50.3° (60.2°,
                                                                        71.1° and 58.6° before), FDP margin 82.1°
                                                                        to 83.5°, ``cmstep_settle`` 72.1, 11.6 and
                                                                        13.3 ns, ``cmstep_peak`` 4.5 mV at most
``gm --corner tt,ss_cold,ff_hot``                                       ``gm_dev_pct`` 6.23, 5.98 and 7.94 %
``psrr --corner ff_hot --samples 10 --at cmsel=0``                      39.97 (sample 6) to 63.7 dB, 59.75 dB
                                                                        without mismatch (58.9 dB before)
=====================================================================  ==========================================

Operating points every 50 mV from 0.1 V to VDD - 0.1 V at each sample's code, on the run folders above, keep O1's
common mode within 0.770 to 0.824 V over the fourteen ss_cold samples (0.294 to 0.831 V before), and the least
gain is 6.25 at ss_cold and 6.41 at ff_hot, against 6.91 and 6.79 without mismatch. The same 40 µs ramp on the
least-gain samples (ss_cold sample 13, ff_hot sample 3) follows the operating points both ways. On the way down at
ss_cold the gain dips for about 1 µs where the P half takes the current back (0.55 to 0.59 V): to 2.68 in sample
13 and 0.61 on sample 7's draw. Sample 8 with the old circuit dips to 0.07 at the same point, and on sample 7's
draw a ramp ten times slower (3.5 mV/µs) only dips to 6.55, so this is the hand-over's own settling (see "O1
common mode on a line common-mode step inside the hand-over band"), not a DC state.

Three results need care. Sample 6 of the PSRR run is 0.03 dB under the row, and samples 5 and 10 give 41.1 and
43.5 dB. The same three draws with the old CMFB sizes and 13 fixed units, run from copies of their decks, give
39.91, 40.97 and 44.06 dB, so these come from the new draws and not from the change (see "PSRR at the low common
mode"). On the schematic (``stability --schematic``) the CMFB margin is 29.8° at tt and 29.9° at ss_cold, against
45.8° and 51.1° before. The schematic of this block carries no wiring, and the about 60 fF that extraction puts on
each O1 node lowers the loop's crossover from about 50 MHz to 26 MHz. At ff_hot the schematic gives no figure
before or after the change, because the step's peak (1.8 mV) stays inside the 2 mV band. ``offset --schematic
--corner ss_cold --samples 14 --at cmsel=0.5`` still has sample 5 at 6.87 mV and ``code_diff`` -3 (6.77 mV and -3
before). That sample's O1 now stays within 0.768 to 0.789 V over the whole line range, so the miss is the one in
"Calibration lands away from the ideal code", not this one.

*Attempt 1.* The pair four times wider alone, on the schematic at tt: CMFB margin 30.7° against 45.8°. Most of
the loss is added phase near the crossover, and cmg is the node that costs most (10 fF there costs 3.2°).

*Attempt 2.* XMc3 and XMcf1/2 at w=1 and l=0.15 to 0.25, for a faster pole at cmg. The schematic margin rose to
49 to 60°, but the short mirror passes on only 0.46 to 0.67 of the diode current at ss_cold (the diode at 1.05 V
against 0.31 V across the outputs), and with l=0.15 sample 7 stayed collapsed. Not kept.

*Attempt 3.* The pair at w=4 with l=0.15, 0.25 or 1 raised its VGS and left sample 7's tail at 40 mV. The pair at
w=8 l=0.5 alone brought sample 7 back only to O1 at 0.75 V with the tail at 85 mV. Not kept.

Preamplifier layout
-------------------

The preamplifier and its trim DAC are drawn by ``layout/preamp.tcl`` (``make layout``, GDS in ``build/layout``)
from the kit's Magic device generators. Every row of devices sits in its own guard ring with a channel of metal3
tracks below it. The rows are right-aligned, and each net's tracks are joined on a metal2 spine to the right of
them. The sizes and unit counts are in the table at the top of the script. The input pairs are common centroid
over two rows with dummies at the ends. In each 10:1 pair (the N and P tails and their replicas, and the current
limit XMln and XMlr) the one-unit device sits between the two halves of the ten-unit one, and the hand-over sinks
are ABBA, in two mirrored pieces a row. ``make layout`` prints the centroid of each of these groups and stops if
two centroids of a group lie more than 10 nm apart. The folding sources and DAC unit sources are interdigitated.
The plot in ``doc/preamp_layout.png`` is written by ``layout/plot.py build/layout/preamp.gds
doc/preamp_layout.png``.

DRC, LVS and wiring figures come from ``signoff run signoff/preamp.toml --only drc,lvs,pex``. The gm and PSRR
figures come from ``signoff sim signoff/wakerx.toml gm --corner tt`` and ``signoff sim signoff/wakerx.toml psrr
--corner tt --samples 2 -j 2`` on the extracted preamplifier, against the same commands on the schematic with its
wire estimates and the same sizes. The extracted devices are renumbered, so their mismatch samples are not the
schematic's.

Preamplifier layout: wiring load and asymmetry at the first extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

*Failure.* The first layout passed DRC and LVS, but extraction put 7.0 pF of wiring on the block, 126 fF on O1P
against the 10 fF estimate. The bandwidth at O1 fell from 109.6 MHz on the schematic to 56.9 MHz, and A1 at
25 MHz from 3.90 to 3.69 (gm bench, tt). The couplings were lopsided: up had 29.5 fF to PBC where un had
12.8 fF, and O1P had 16 to 19 fF each to tp, vcp and cmg where O1N had under 4 fF. The worst PSRR at tt fell from
45.8 dB to 41.8 dB (two samples).

*Cause.* Each channel held its tracks in the order the nets were first met, so the two halves of a pair had
different neighbours. The rows were left-aligned and every track ran to the spines past the widest row (the
36-unit DAC row), with the pairs' spines last and farthest out.

*Fix.* These were tried in turn, each checked with DRC, LVS and extraction:

1. Each half of a pair (up/un, fp/fn, O1P/O1N, gp/gn, INP/INN) runs between two tracks of the row's body net,
   and its spine between two VSS spines. A first try placed the two halves side by side between shields, which
   gave 45 fF from O1P to O1N and loads the differential signal twice, and was dropped.
2. The pairs' spines are placed nearest the rows, and the DAC unit sources are split over two rows (the 1-unit
   cell takes one end of each). O1P fell to 89 fF, the bandwidth rose to 66 MHz and A1 to 3.76.
3. Every row is right-aligned on the spines, the O1 devices sit at the right ends of their rows, and the NMOS
   cascodes have a row of their own next to the PMOS cascodes and the load resistors. O1P fell to 45 fF and the
   block's wiring to 6.1 pF, and the bandwidth rose to 79 MHz.

With the widened top cascodes (XMcp, w=60) and the P tail capacitor XCtp, the block carries 6.3 pF of wiring
and O1P 62 fF, on 122,800 µm². The halves of each pair differ by less than 2 fF in their couplings to VDD, PBC
and PBP, and by up to 11 fF to VSS (fp and fn). At tt, A1 at 25 MHz is 3.80 and the O1 bandwidth 78.1 MHz,
against 3.86 and 102.8 MHz on the schematic, and the gm deviation is 6.01 % against 5.94 %. The worst PSRR of two
samples at tt is 50.2 dB (cmsel 0), against 56.3 dB on the schematic.

Preamplifier layout: wide sink row after the resize
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

*Failure.* With the hand-over sinks resized to 2 µm by 4 µm units (ten a side) and the kk mirror placed in their
row, the row grew to about 190 µm. Every track reached further to the spines, the block grew from 120,000 to
156,000 µm² and O1P went back up from 89 to 118 fF.

*Cause.* The spines sit past the widest row, so one wide row lengthens every track in the block.

*Fix.* The up/un sinks with XMk2 and the fp/fn sinks with XMk3 are now two rows, each narrower than the top
folding source row. The block went back to 121,500 µm² and O1P to 90 fF.

Preamplifier layout: MIM top plate via too close to the bottom plate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

*Failure.* The first drawing of XCtp (27 µm by 27 µm, ``sky130_fd_pr__cap_mim_m3_1``) passed LVS but failed DRC:
KLayout's capm.2b_a (1.2 µm from the bottom plate to other metal3) and Magic's capm.11 (1.34 µm from the MIM to
unrelated metal3), both at the top plate's via3.

*Cause.* The top plate was taken out on a metal4 tab to a via3 whose metal3 pad sat 0.75 µm below the bottom
plate.

*Fix.* The tab is 1 µm longer, so the pad sits 1.75 µm from the bottom plate. DRC is clean.
Preamplifier layout: supply rejection at the low common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

*Failure.* On the extracted preamplifier, ``signoff sim signoff/wakerx.toml psrr --corner ff_hot --samples 10 -j 2
--at cmsel=0`` gave 38.3 dB (sample 1), 39.2 dB (sample 6) and 40.9 dB (sample 8), and 44.7 to 55.8 dB for the
others. Without mismatch (``--samples 0``) the extracted block gave 54.1 dB where the schematic (``--schematic``)
gave 76.6 dB, so the layout itself turned supply ripple into a differential signal, on top of the mismatch draw.

*Cause.* Copies of ``build/layout/preamp.spice`` were edited and run with the bench's own deck in ngspice, outside
the configuration. Two layout effects of about the same size were found:

1. Magic's hierarchical extraction counted the drain diffusion of one transistor piece twice on some nets. The
   drawn pieces of each pair are the same cell, but fn had 158.3 µm² of drain junction to the P pair's well (sp)
   where fp had 140.7 µm², and up had 8.7 µm² more PMOS junction to VDD than un. The well sp carries supply
   ripple into the high-impedance folding nodes. With the junctions of the paired nets made equal, the copy gave
   67.3 dB.
2. The halves still differ in their wiring, most in their capacitance to VSS (fn 108 fF against fp 97 fF, un 74 fF
   against up 66 fF). The folding nodes carry about 0.6 to 0.8 V/V of common-mode ripple, so unequal loading
   turns it into a differential signal. With the paired wiring made equal, the copy gave 62.7 dB. With both
   removed it gave 53.0 dB, because what remains (the trim DAC at its code, with its own cascode-node wiring)
   has the opposite phase.

The mismatch part still comes through the P tail, as in the entry on the P tail gate. At 10 MHz the tail gate tp
follows VDD at 0.90 V/V, because its capacitance to quiet nodes (the tail's overlap to sp, the replica drain and
the wiring to VSS) divides against XCtp. In the worst sample of attempt 1, moving the P tail, its replica tail and
XCtp to a quiet copy of the supply raised the figure from 39.2 to 51.7 dB. An extra 0.75, 1.5 and 3 pF from tp to
VDD raised it to 40.3, 41.1 and 42.5 dB.

*Attempt 1.* The layout script flattens each cell before it writes the GDS, so the extraction counts each
diffusion once and the paired nets have equal junctions. ``signoff sim signoff/wakerx.toml psrr --corner ff_hot
--samples 10 -j 1 --at cmsel=0`` gave 39.2 dB (sample 9) to 48.0 dB. The flat extraction numbers the devices in
another order, so these draws are not those of the failing run. DRC, LVS and extraction stay clean.

*Attempt 2.* XCtp is two 30 µm by 30 µm units (3.6 pF) in rows of their own, because the kit's MIM generator
draws at most 30 µm a side. The same command gives 44.4 dB (sample 10) to 57.8 dB, and ``--samples 0`` gives
58.9 dB against 78.8 dB on the schematic. The block grew from 122,800 to 131,500 µm² and carries 6.4 pF of wiring.

The other figures of this version are listed below. Each comes from ``signoff sim signoff/wakerx.toml BENCH
--corner CORNER`` on the extracted preamplifier, with the options given. The wake run used ``--samples 0 --at
vppd=0 --at cmstep=0.2 --at shape=0 --at shift=0 --at ripple=0 --at cmsel=0``, and the ripple run ``--samples 0
--at vppd=0 --at ripple=0.05 --at cmsel=0 --at cmstep=0 --at shape=0 --at shift=2.5n,5n,7.5n``.

========================================  ====================================================================
Bench, corner and options                 Result
========================================  ====================================================================
psrr, tt, 10 samples, cmsel 0             48.7 to 57.3 dB
psrr, ss_cold, 10 samples, cmsel 0        46.8 to 55.1 dB
psrr, ff_hot, 10 samples, cmsel 0.5       52.4 to 60.5 dB
psrr, ff_hot, 10 samples, cmsel 1         53.8 to 65.1 dB
stability, tt, ss_cold and ff_hot         CMFB margin 60.2°, 71.1° and 58.6°, FDP margin 83.0°, 82.8° and
                                          83.9°, ``cmstep_settle`` 13.1, 10.8 and 13.0 ns
gm, tt, ss_cold and ff_hot                ``gm_dev_pct`` 6.01, 5.89 and 7.69 %, A1 at mid-rail 3.80, 3.89 and
                                          3.59, O1 bandwidth 78.0, 66.7 and 80.1 MHz
wake, ff_hot, common-mode step            no wake, ``env_peak_v`` 1.103 V against ``envref_v`` 1.115 V
                                          (1.105 V with the single 1.46 pF unit in the flat layout)
startup, ff_hot, no mismatch              ``code_change`` 0, settled after 724 ns
wake, ff_hot, 50 mV ripple, cmsel 0       no wake at the three ripple phases (2.5, 5 and 7.5 ns)
========================================  ====================================================================

``signoff run signoff/preamp.toml`` passes DRC, LVS and extraction. Its ``spec`` group fails only because bias and
gainstage have no layout yet (``gm_flatness`` met at 7.69 %).

*Still open.* The gap of about 20 dB between the extracted and the schematic figures without mismatch remains.
It comes from the wiring to VSS of fp/fn and up/un and from the trim DAC's cascode nodes, and was not attempted.

Preamplifier P tail: supply rejection and path gain under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

*Failure.* After the CMFB and gain-stage changes of the threshold work had renumbered the layout's mismatch
draws, ``signoff run signoff/wakerx.toml`` of commit 91010cf gave ``psrr_10mhz`` 39.81 dB at ff_hot, cmsel 0,
sample 6, under the 40 dB limit. ``signoff sim signoff/wakerx.toml psrr --corner ff_hot --samples 10 --at cmsel=0``
with seeds 1, 2 and 3 gave worst samples of 39.81, 45.92 and 40.60 dB. The path gain under mismatch, the
largest term of the threshold's σ, had a σ of its ratio to the corner without mismatch of 3.2, 2.9 and 4.0 %
at ss_cold, cmsel 0 (``offset`` bench, the same three seeds) and 2.4 % at ff_hot.

*Cause.* As in the entries above, the tail gate tp follows VDD at about 0.9 V/V at 10 MHz, so the P tail's VSG
carries the ripple and the sample's mismatch of the pair and folding nodes turns the tail current's ripple into
a differential signal. The P tail was ten units of w=20 l=0.5 and its replica one such unit: short, wide and near
weak inversion, so its gm/I was high (much current ripple per millivolt of VSG) and its current matching poor.
Copies of the offset bench's decks for one ff_hot sample were run with the mismatch of one device group at a
time: at 0.1 V only the P tail and its replica tail moved the gain (7.42 without mismatch, 7.33 with theirs
alone, 7.22 with all), and above the hand-over the N replica tail did.

*Fix.* The P tail and its replica tail are w=10 l=4 (ten units and one), in stronger inversion, with the 10:1
ratio kept and the replica's area four times the old one. The layout places each replica tail between the two
halves of its main tail, in both the N and the P row. The runs below are of commit 62278dd with this change,
preamplifier and trim DAC extracted:

============================================  =================================================================
Run                                           Result
============================================  =================================================================
psrr, ff_hot, cmsel 0, seeds 1, 2 and 3       worst 49.58, 48.45 and 50.28 dB (30 samples, was 39.81 dB)
psrr, tt and ss_cold, cmsel 0, 10 samples     49.57 to 57.57 dB and 51.30 to 57.52 dB
psrr, ff_hot, cmsel 0.5 and 1, 10 samples     48.76 to 59.48 dB and 51.65 to 60.99 dB
offset, ss_cold, cmsel 0, seeds 1, 2 and 3    ``gain_ratio`` σ 2.2, 3.0 and 3.0 %, worst 0.932
offset, ff_hot, cmsel 0, 10 samples           ``gain_ratio`` σ 1.7 %
offset, ss_cold and ff_hot, cmsel 0 and 0.5   trimmed offset at most 2.38 mV, code error -1 to 1 (40 samples)
gm and stability, three corners               ``gm_dev_pct`` at most 8.29 %, CMFB margin at least 50.8°, FDP
                                              margin at least 81.2°, ``cmstep_settle`` at most 98.8 ns
model, three corners, cmsel 0 and 1           trapezoid 48.32 to 57.82 mVppd, sine 66.58 to 78.86 mVppd
startup, three corners, 3 samples             settled by 809 ns, code change 0
============================================  =================================================================

``signoff run signoff/preamp.toml --only drc,lvs,pex`` is clean; the block is 154,280 µm².

Preamplifier layout: CMFB margin with the common-mode catchers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

*Failure.* The layout of commit e885a09 draws the tail current limit, the two common-mode catchers, the
four-resistor CMFB divider with XCvh and XCvl, and the wider shorting switches. ``signoff run
signoff/preamp.toml`` passes DRC, LVS, extraction and the planted pair fault, and the block grew from 154,280 to
169,670 µm² and from 6.42 to 7.17 pF of wiring. On this extracted preamplifier, ``signoff sim
signoff/wakerx.toml stability --corner tt,ss_cold,ff_hot -j 2`` gives a CMFB margin of 42.22°, 44.85° and
41.19° (worst at cmsel 0), under the 45° limit, where the layout before the change gave 51.8°, 62.2° and 50.8°.
The schematic (the same command with ``--schematic``) gives 26.59°, 21.54° and 29.36°, against 28.5° at ff_hot
before the change.

*Cause.* Inside the window both catchers leak, and each adds transconductance from cmt to kk in the same sense: a
rise of cmt takes current off XMql2, which then pulls kk down less, and gives XMqh1 more, which XMqc1 mirrors into
kk. kk carries about 420 µm² of sink and mirror gates, so this path adds a slow pole to the CMFB loop. At ff_hot,
cmsel 0, the loop gain solved from the bench's own files is 7 dB higher at 150 kHz than before, and its phase lags
by up to 30° more between 2 and 60 MHz. The extracted loop crosses 0 dB near 30 MHz, where the lag remains. Copies
of the tt, ss_cold and ff_hot decks that ``signoff sim`` wrote, run in ngspice with the gates of the catchers'
tails XMqlt and XMqht on VSS, gave 51.85°, 58.50° and 53.21°, so the new layout keeps the margin of the old one
once the catchers are off.

*Attempt 1.* In the catcher row the sense devices come first, so that the cmt track runs between VSS and VDD
rather than next to kk. The 7.7 fF from cmt to kk went away. Kept, though the margin was not measured without it.

*Attempt 2.* XMc3, XMcf1 and XMcf2 were moved into the new PMOS row two rows under the CMFB pair, which cut cmg's
wiring from 77 to 58 fF and its coupling to vref from 17.3 to 12.2 fF. The margin at ff_hot, cmsel 0, fell to
40.2°. Not kept.

Copies of the extracted netlist with the wiring capacitance of one net or one pair of nets removed, each run in
place of ``build/layout/preamp.spice`` with ``signoff sim signoff/wakerx.toml stability --corner ff_hot --at
cmsel=0``, showed how much the margin rests on parasitic couplings. The 13.9 fF from cmt to vcn is worth about 10°, while the
capacitance of cmg to the supplies and to vref costs about 5° and 4°. Such a coupling was not drawn on purpose
as compensation, because it would be an element that the schematic does not hold.

*Fix.* The catchers, the window divider and its capacitors were taken out of the schematic and the drawing (the
hand-over attempts above record why no catcher was kept), and the drawing of commit 1a42ae1 keeps the limit and
the wider switches. On it ``signoff sim signoff/wakerx.toml stability gm --corner tt,ss_cold,ff_hot -j 2`` gives a
CMFB margin of 50.43° to 63.14°, an FDP margin of at least 88.37° and ``gm_dev_pct`` of 4.19 to 8.35 %. The
figures of the catcher layout are listed below, each from the commands above and
``signoff sim signoff/wakerx.toml gm --corner tt,ss_cold,ff_hot -j 2`` on the extracted preamplifier.

========================================  ====================================================================
Bench, corner and options                 Result
========================================  ====================================================================
stability, tt, ss_cold and ff_hot         FDP margin at least 85.59°, ``cmstep_settle`` 27.1, 110.1 and
                                          178.7 ns, ``cmstep_peak`` at most 8.09 mV
gm, tt, ss_cold and ff_hot                ``gm_dev_pct`` 4.18, 9.96 and 5.12 %, A1 at mid-rail 3.84, 4.15 and
                                          3.30, O1 bandwidth 81.9, 69.8 and 84.5 MHz
offset, tt, 10 samples, three cmsel       trimmed offset at most 1.70 mV, code error at most 1,
                                          ``path_gain_mismatch`` at least 0.9346
========================================  ====================================================================

The offset row comes from ``signoff sim signoff/wakerx.toml offset --corner tt -j 2``.

Calibration path and detector
=============================

Offset bench could not follow the calibration with operating points
--------------------------------------------------------------------

*Failure.* The offset bench ran the calibration in a transient with the controller in Icarus and then took
operating points of the same circuit. Five of 30 runs at tt hung, and every analysis after the transient printed
"This VVP simulation has already run and can not be reused" and "mismatched XSPICE/co-simulator input counts"
(``signoff sim signoff/wakerx.toml offset --corner tt``).

*Cause.* Icarus's ``libvvp`` runs once in a process, and each new analysis starts the d_cosim device again.

*Fix.* The offset and PSRR benches are command benches (``measure/offset.py``, ``measure/psrr.py``). Each runs
``benches/calibrate.sp`` (transient with the controller and the transistor comparator) and then its own deck
(``benches/offset.sp`` or ``benches/psrr.sp``) at the code that the calibration chose, in a second ngspice
process with the same header and seed. Both decks print the comparator input at the reset state (all logic
lines low), and the script fails unless the two agree within 1 µV, so a run that drew another sample cannot pass.
The residual is the shorted-input output over the 1 kHz small-signal gain at each common mode, and
``offset.sp`` also runs the search with an ideal sign, so the code error is printed as ``code_diff``. A run
takes about 26 s.

Calibration lands away from the ideal code
------------------------------------------

*Failure.* With the receiver's own calibration, ``offset_trimmed`` was 7.69 mV at tt, cmsel 0 (sample 3), and
3 of 10 samples were over 4 mV; ``code_diff`` spread from -2 to +5 (``signoff sim signoff/wakerx.toml offset
--corner tt --samples 10 -j 2 --at cmsel=0``).

*Cause.* The comparator, not the kickback on C2P/C2N, sets the error. Sample 3 was run again outside the
configuration with the comparator's mismatch removed (``mismatch_factor=0`` on the comparator subcircuit,
through ``measure.offset`` on copies of the run's header and cells): the calibration then chose code 15, the
ideal code, instead of 20. The traces of the same sample show the comparator deciding at +50 mV between C2P and
C2N (it said "low" at +46.6 mV and "high" at +57.7 mV), while the kick on C2P/C2N left only 4 to 7 mV of
differential error at the decision edge. Removing the mismatch of groups of comparator devices in turn gave
code 20 with the input pair and tail ideal, code 20 with the precharge devices ideal, and code 15 with the
input-mux switches ideal. Regeneration devices XM3 to XM6 at 3 µm² each (instead of 0.3 µm²) left sample 3 at
code 20. A 200 fF capacitor on each comparator input also left it at code 20. The pair's gates are kicked at each
decision and recover through the mux switches, so a mismatch of the switches' resistance is a differential error
at the decision, and a capacitor there lowers the kick but slows its recovery by as much.

*Fix.* The mux switches are eight times wider (nfet w=8, pfet w=16, l=0.15). The regeneration devices stay at
3 µm². Sample 3 then chose code 16 with 4-times-wider switches, and with the final switches the ten tt samples
give ``code_diff`` of -1 to +1 and a worst ``offset_trimmed`` of 2.89 mV at cmsel 0 and 2.55 mV at cmsel 0.5 and
1 (``signoff sim ... offset --corner tt --samples 10 -j 2 --at cmsel=0``, then ``--at cmsel=0.5,1``).

With the same cells, ff_hot meets the row at 2.94 mV worst over the three calibration common modes, with
``code_diff`` from -1 to +1 (``signoff sim ... offset --corner ff_hot --samples 10 -j 1 --at cmsel=0,0.5,1``).

*Still open.* At ss_cold and cmsel 0.5, ``code_diff`` spreads from -3 to +2 and ``offset_trimmed`` is 6.64 mV
(sample 5, at 0.1 V) with 2 of 30 figures over 4 mV; cmsel 0 and 1 meet it at 2.98 and 2.77 mV
(``signoff sim ... offset --corner ss_cold --samples 10 -j 1 --at cmsel=0,0.5,1``). This error is not the
comparator's: sample 10 with the comparator's mismatch removed still chose code 14 against 17 from the search.
Its calibration traces show O1's differential output still moving by 2 to 12 mV through each 90 ns trial, so
the comparator decides on a preamplifier output that has not settled after the trim step. The comparator's own
threshold in that run was about -4 mV at C2P - C2N, half a code. The fix belongs to the preamplifier's settling in
the hand-over band at ss_cold, or to the controller's settling time per trial. The movement was traced later to the input gates' transient after SHORT
(see "Input gates settle slowly after SHORT").

Votes on every bit
------------------

The search takes three decisions on every bit and keeps the majority. Each trial's decisions come from the
edges six, seven and eight cycles after its code is applied, and the last is read at the edge that applies the
next code, so a trial lasts nine cycles and CAL_DONE rises 50 cycles after RSTN. The upper bits were decided on
one decision six cycles after their code, so the first vote sits where that decision was. An end code (00000 or
11111) gets one more trial with the half step off, and CAL_FAIL follows its majority (see "CAL_FAIL rule not
held by the testbench"), which makes that calibration 59 cycles long. The wake bench's burst starts 650 ns after
time zero and its idle current is averaged from 50 ns after CAL_DONE, so a calibration of more than 54 cycles
would leave that bench no idle window. ``signoff sim signoff/wakerx.toml offset --corner ss_cold --samples 10
-j 2 --at cmsel=0.5`` gave the same ten code errors and trimmed offsets as the single-vote controller in the CI run of commit 7db642c.

Longer trials for the upper bits (not kept)
-------------------------------------------

*Failure.* A 53-cycle search that read the most significant bit's votes two cycles later and the next bit's one
cycle later (commit 2335eec) gave ``code_diff`` of 2 at ss_cold, cmsel 0.5, sample 7: code 16 against 14 from
the ideal search, where the single-vote controller chose 15 (``signoff sim signoff/wakerx.toml offset --corner
ss_cold,ff_hot --samples 10 -j 2 --at cmsel=0.5``).

*Cause.* The error at the decisions grows for the first 200 ns after SHORT rises (next entry), so a later
decision of the most significant bit sees more of it. Sample 7 kept the bit at code 16.

*Fix.* Every trial reads its first vote six cycles after its code, as above.

Input gates settle slowly after SHORT (open)
---------------------------------------------

*Failure.* At ss_cold and mid-rail, the calibration decides with up to 2 mV of error at the input. Sample 7 of
``make cal-30`` (commit c965015) was run again with the same header, controller and cells from a deck in
``build/``, and the comparator input C2P - C2N at each decision was compared with operating points of the same
trial codes with SHORT, CALSEL and HALF set. The difference, referred to the input, was -0.86 to -1.15 mV in
the first trial, -2.12 mV in the fourth and -2.02 mV at the last decision. Sample 3 gave +0.01 to +0.50 mV.
In both samples it equals the differential voltage between the preamplifier's input gates gp and gn at the same
instants within 0.12 mV. From the third trial on it moves by less than 0.05 mV between the first and the last
vote, so the trim step's own settling is not the cause.

*Cause.* When SHORT rises, the wide series switches XMtsg* turn off and the gates keep their charge. gp and gn
then return to the divider's midpoint through XMtcg* (nfet w=1, pfet w=2), which are both nearly off at 0.81 V
and ss_cold, with the input pairs' gate capacitance on each side. A deck in ``build/`` holding code 16 for
2.5 µs after SHORT on sample 1 of the same corner showed gp - gn rising from -1.4 mV to +2.46 mV in the first
200 ns and then falling with a time constant of about 400 ns (0.49 mV after 900 ns, 0.02 mV after 1.9 µs). No
calibration of 64 cycles or fewer can wait for it.

*Attempt.* In a copy of that sample's extracted preamplifier with XMtcg* ten times wider (w=10 and w=20), the
same deck gave gp - gn of 0.10 mV 60 ns after SHORT and 0.015 mV after 100 ns.

*Fix.* The preamplifier's shorting switches are w=10 (NMOS) and w=20 (PMOS), drawn at commit 1a42ae1. ``make
cal-30`` then gives a code error of 0 on all thirty samples (see "Offset budget at measured sigma").

Half-size trim step (not kept)
------------------------------

*Failure.* With the trim DAC's unit sources at l=8 (0.25 µA units, half the step) and the drawing to match,
``signoff sim signoff/wakerx.toml offset --corner ss_cold --samples 10 -j 1 --at cmsel=0.5`` on the working
tree of branch helper-a with the 53-cycle search gave a largest trimmed offset of 2.29 mV, against 2.34 mV with
the full step, but ``code_diff`` of -3 to 2 with three samples outside ±1 code.

*Cause.* The same comparison on sample 1 of that run gave an error of 1.1 to 1.9 mV at the decisions, which is
up to two half-size steps. The range would still cover the worst untrimmed offset: 15.5 half-size steps are about 12 mV,
and the largest untrimmed offset of the CI run of commit 7db642c was 3.34 mV (ss_cold, cmsel 0, sample 6, of
90 figures).

*Fix.* The unit sources stay at l=4. The half-size step can return once the input gates settle within a trial.

*Second try.* With the shorting switches XMtcg* ten times wider in the preamplifier, the same change (unit sources
at l=8, schematic) ran ``signoff sim signoff/wakerx.toml offset --schematic --corner ss_cold,ff_hot --samples 10
-j 3 --at cmsel=0.5`` on the working tree of branch stack. Sample 4 at ss_cold calibrated to code 31 and its path
gain at mid-rail fell to 1.8e-5, so the bench gave no offset; the other 19 runs were not read. The full step on
the same tree gave a code error of 0 in all 20 runs and a largest trimmed offset of 1.94 mV. The cause of the run
to the range end was not found, and the unit sources stay at l=4.

Balance loop phase margin
-------------------------

The balance loop is measured by ``benches/balance.sp``: ITH steps by 10% with 5 ns edges while the receiver
listens, and ``measure/step_margin.py`` reads the overshoot of the PMOS gate (pg) and converts it to the phase
margin of a second-order loop with that overshoot. With the first cut it gave 47.5° at tt and 47.8° at ff_hot
(20.7% overshoot), 51.5° at ss_cold (``signoff sim signoff/wakerx.toml balance -j 1 --corner
tt,ss_cold,ff_hot``). After the change below it gives 52.1° at ff_hot, 52.6° at tt and 56.0° at ss_cold.

Idle common-mode step reaches ENV before ENVREF
-----------------------------------------------

*Failure.* A 200 mV step of the idle line's common mode wakes the receiver at ff_hot, cmsel 0, 70 ns after the
step (``signoff sim signoff/wakerx.toml wake -j 1 --corner ff_hot --samples 0 --at cmsel=0 --at vppd=0 --at
cmstep=0.2 --at ripple=0 --at shape=0 --at shift=0``, row ``cmstep_nowake``).

*Cause.* O1's common mode falls to 0.22 V, the gain stage's pair turns off and O2 rises from 1.63 V to 1.97 V
together. ENV follows it within 20 ns. The sensed common mode (cmid) followed with a 41 ns time constant, and the
loop had to slew the replica's midpoint (rmid) against its 0.8 pF capacitor to VDD, so rmid rose only 25 mV in
the first 50 ns and ENV - ENVREF reached +154 mV. A second limit is headroom: the replica's top (refp) sits
ITH·R_T/2, about 0.25 V, above cmid, and O2's idle common mode is already about 0.35 V under VDD at ff_hot, so the
replica cannot follow O2 more than about 0.1 V upwards whatever the loop does.

*Attempt 1.* The loop capacitor XCrm returns to cmid instead of VDD, so the replica moves with the sensed common
mode above the loop bandwidth, and the sense capacitor XCm is 0.1 pF instead of 0.5 pF. rmid now follows cmid by
120 mV in 20 ns, until refp reaches the supply, and the peak of ENV - ENVREF falls from 154 to 127 mV; the part
still wakes (same command). The loop margin rose (above). At ff_hot, cmsel 1, the part wakes 70 ns after the
step back (``wake_ns`` 1070, same command with ``--at cmsel=1``), and it did so with the first cut's envelope
detector too, run outside the configuration on the same deck. The step is still beyond the detector's headroom
while O1's common mode collapses, which is the preamplifier's part of this row.

Balance amplifier offset (open)
-------------------------------

*Failure.* The balance amplifier's offset (rmid - cmid at the end of the balance bench) spreads from -13.7 to
+6.3 mV over ten tt samples, about 6 mV σ, against a target of 1 mV σ. The runs used ``benches/balance.sp``
on the header and cells of the offset runs' mismatch samples, outside the configuration.

*Cause.* The mirror load XMla/XMlb runs in weak inversion (gm/I about 27), at the current density of XMps so that
its diode sits at the voltage of pg. The pair XMba/XMbb runs in strong inversion (gm/I about 7) to keep its tail
low for XMbb's headroom at ss_cold. The load's threshold mismatch is therefore referred to the input multiplied by
about 3.7.

With that offset and the present comparator, the locked rows under mismatch still hold: the trapezoid wakes
after 90 to 140 ns at ss_cold, cmsel 0 (``wake_100mvppd_mismatch``, ``signoff sim signoff/wakerx.toml wake -j 2
--corner ss_cold --samples 10 --at cmsel=0 --at vppd=0.1 --at shape=0 --at shift=0 --at ripple=0 --at
cmstep=0``), and no sample of ten wakes on 40 mVppd at ff_hot, cmsel 0.5 (``nowake_40mvppd_mismatch``, same
command with ``--corner ff_hot --at cmsel=0.5 --at vppd=0.04``).

The project row for the sine does not hold: samples 6, 8 and 9 of ten do not wake within 450 ns at ss_cold,
cmsel 0, while the others wake after 120 to 180 ns (``wake_sine_mismatch``, the command above with ``--corner
ss_cold --at cmsel=0 --at vppd=0.1 --at shape=1``). Samples 6 and 8 run again outside the configuration with the
first cut's comparator (narrow input switches and regeneration devices) do not wake either, so the miss is the
threshold's mismatch and not the comparator change.

*Attempt 1.* Pair at w=2 l=16 and load at w=2 l=8 (strong inversion): the loop left its range, with rmid 160 to
200 mV above cmid at tt. Not kept.

*Attempt 2.* Pair at w=2 l=16 and load at w=64 l=2 (weak inversion, four times the area): the spread at tt fell to
+0.5 to +5.4 mV over five samples, but with a systematic +3.6 mV at tt and +19 to +21 mV at ss_cold, because
the load diode no longer sits at pg. Not kept. A load whose diode tracks pg at a low gm/I, or a pair with more
headroom, is still needed.

*Attempt 3.* The load and XMps now share one unit, w=64 l=2 in weak inversion: XMla and XMlb are one unit each
at ITH/6 and XMps is six units at ITH, so the load diode sits at pg at every corner, and each load device has
16 times the area of the first cut's. The pair is w=2.5 l=20 (W/L of 1/8 as before, 6 times the area). XMps's
gate load grew by about 2 pF, and with the 0.5 pF Miller capacitor the loop rang for more than the 1.5 µs of the
record at tt and ff_hot and had 43.7° at ss_cold. XCc is now 3 pF (1.5 pF gave 43° at ff_hot). A 3-times tail
with 3-times loads was also tried for less load mismatch: it needed a 9 pF Miller capacitor for 42° at ff_hot,
and a nulling resistor in series with XCc lowered the margin, so it was not kept.

The spread of rmid - cmid fell from 6.7 to 1.8 mV σ at tt, cmsel 0.5 (mean +3.5 to +0.2 mV), and is 2.5 mV σ at
ss_cold, cmsel 0 (mean -3.4 mV) over ten samples (``signoff sim signoff/wakerx.toml balance --corner tt
--samples 10 -j 1 --at cmsel=0.5``, and ``--corner ss_cold --at cmsel=0``). ``balance_loop_phase_margin`` is
52.6° at tt, 61.0° at ss_cold and 50.1° at ff_hot, worst over cmsel 0, 0.5 and 1 (``signoff sim
signoff/wakerx.toml balance --corner tt -j 2``, then ss_cold and ff_hot). At ss_cold XMbb's drain (pg) sits at
0.58 V against 0.63 V before, because the l=2 unit has a higher threshold, so the pair stays in triode there as
it was before (drain-source 0.15 V against a saturation voltage of 0.26 V).

With the merged preamplifier (extracted) the sine row at ss_cold, cmsel 0 missed in 5 of 10 samples before this
change (samples 3, 4, 8, 9 and 10) and misses in 2 after it (samples 8 and 10, 450 ns), the others waking after
140 to 240 ns (``signoff sim signoff/wakerx.toml wake --corner ss_cold --samples 10 -j 2 --at cmsel=0 --at
vppd=0.1 --at shape=1 --at shift=0 --at ripple=0 --at cmstep=0``). In the last 140 ns of the burst, ENV - ENVREF
averages +7.9 mV in sample 8 and +5.9 mV in sample 10, while sample 3 wakes at -0.7 mV, so the remaining misses
are set by the comparator's offset between ENV and ENVREF, which calibration does not trim. The trapezoid
wakes after 100 to 160 ns (``wake_100mvppd_mismatch``, same command with ``--at shape=0``).

*Attempt 4.* Every input-mux switch of the comparator is four times wider (nfet w=32, pfet w=64, l=0.15), so that
the kick recovery through the listen path leaves less offset between ENV and ENVREF. The sine row then misses in 1
of 10 samples (sample 3, 450 ns), and the others wake after 180 to 260 ns (same command as above). In the run
before, sample 3's ENV - ENVREF averaged -0.7 mV over the end of the burst, 8 mV below the mean of the ten, while
its balance offset at ss_cold (-1.3 mV) is only 2.1 mV above their mean, so most of its miss comes from the rest
of the detector's mismatch (squarers, replica, filters and R_T). The trapezoid wakes after 120 to 140 ns
(``wake_100mvppd_mismatch``). No sample of ten wakes on 40 mVppd at ff_hot, cmsel 0.5, with attempt 3 alone or
with attempt 4 (``nowake_40mvppd_mismatch``, ``signoff sim signoff/wakerx.toml wake --corner ff_hot --samples 10
-j 2 --at cmsel=0.5 --at vppd=0.04 --at shape=0 --at shift=0 --at ripple=0 --at cmstep=0``). At tt, cmsel 0.5 the
part wakes after 100 ns, and its ten samples after 90 to 100 ns (``wake_tt``, the same command with ``--corner tt
--at cmsel=0.5 --at vppd=0.1``). With the wider switches the calibration at tt, cmsel 0 gives ``code_diff`` of 0
in all ten samples and a worst ``offset_trimmed`` of 1.26 mV (``signoff sim signoff/wakerx.toml offset --corner tt
--samples 10 -j 1 --at cmsel=0``). At ss_cold, cmsel 0.5 nine samples give ``code_diff`` of -1 to +1 and a worst
``offset_trimmed`` of 2.77 mV, and sample 8 chose code 15 against 16 with the narrower switches. Sample 9
calibrates to code 31 and the offset deck then finds a gain of 0.009, so that run gives no figure. It does the
same with the narrower switches, with identical output and gain, so this failure comes with the merged
preamplifier and not with the switches (``signoff sim signoff/wakerx.toml offset --corner ss_cold --samples 10 -j
2 --at cmsel=0.5``, with each comparator).

With the same draws, that sample had a gain of 0.0017 at 0.81 V and 0.0002 at 1.52 V after a calibration at 0.1 V
(code 16), so the preamplifier had lost its gain wherever the N half carries the signal. The flat extraction of the
preamplifier changed the order of its devices and so the draws: ``signoff sim signoff/wakerx.toml offset --corner
ss_cold --samples 10 -j 8 --at cmsel=0`` on the merged circuit then gives a figure for every sample (worst 2.42 mV,
``code_diff`` -1 to +1). The cause was found later with another draw, see "Preamplifier CMFB out of range in the P
half at ss_cold".

Threshold reference after a fast power-up
-----------------------------------------

*Failure.* After the start-up bench's 1 µs supply ramp, with RSTN released 2 µs after it, WAKE rose on the idle
line 40 ns after CAL_DONE at every corner and stayed high, and rose again after the second calibration. ENV -
ENVREF at CAL_DONE was +579 to +595 mV at tt, +477 to +503 mV at ss_cold and +402 to +406 mV at ff_hot
(``signoff sim signoff/wakerx.toml startup --corner tt,ss_cold,ff_hot --samples 3`` at commit 63b763d, row
``startup_nowake``, two assertions on each of the nine sample runs).

*Cause.* While VDD ramps, XMps is off and the replica's top (refp) and ENVREF start near 0 V. The balance loop is
Miller compensated, so with its pair saturated it raises refp only at its tail current into XCc, ITH/12 over
3 pF or about 0.15 V/µs, and ENV fell below ENVREF 9.6 µs after the ramp began at tt. The mirror node la rides up
with VDD and stays there while XMba is starved, and needs about 1 pC to return. The calibration decides on C2P
and C2N and cannot see the reference, and every other bench starts from an operating point, where the loop is
balanced.

*Attempts.* Each ran the start-up deck that ``signoff sim`` wrote, again with ngspice outside the configuration,
at the three corners without mismatch unless stated; the first three ran without the start-up settings that
``signoff sim`` gives ngspice, so their figures are a guide only.

1. A switched 8 µA pull on pg, set by a comparator of the followers' outputs. refp rose at about 3 V/µs, but pg
   had been pulled below its point and la sat at VDD, so nothing pulled pg back when the pull stopped, and rmid
   overshot cmid by 170 mV and was still 134 mV above it at CAL_DONE (tt).
2. A pull on pg proportional to a sense pair's excess over a fixed reference, with and without a push into refp,
   and with matched 70 to 140 nA keepers on la and pg. The push held pg within a few millivolts of its point, but
   the keepers could not hold la down while the ramp carries it up with VDD, and rmid overshot by 50 to 90 mV
   while la recovered.
3. A boost of the balance pair's tail outside a ±25 mV dead band. With the boost on both sides the loop went into
   a limit cycle of several hundred millivolts; on one side only, pg ended 117 mV below its point and rmid
   overshot by about 200 mV.
4. The excess against a reference from PBP, pulling pg and la and pushing refp. At tt and ff_hot rmid - cmid at
   CAL_DONE lay within 1.2 mV of its settled value, but at ss_cold sample 1 rmid was still 93 mV low and WAKE
   rose once (``signoff sim signoff/wakerx.toml startup --corner tt,ss_cold,ff_hot --samples 3``). The dead band
   was set by the ratio of two bias lines, and the sense tail's drain sat at about 0.2 V at ss_cold.
5. The sense tail on NBC. The aid then started before the PTAT-fed gain stage had set cmid and chased cmid near
   VDD at ff_hot, leaving rmid 18 to 39 mV high at CAL_DONE (same command).

*Fix.* The slew aid in ``cells/envdet.spice`` compares the sense pair's cmid side with 1.5 times its rmid side, so
its dead band is nkT/q ln1.5, about 14 mV, whatever the bias lines do. Its tail hangs on qg, so it starts with
the followers and the gain stage. The excess pulls twice itself out of pg, a third of itself out of la and out of
cmid, and pushes three times itself into refp. The push is 1.5 times the pull, the share of the string's own
capacitance beside XCc's, so XMps stays near ITH and the string stops when the aid does. The pull on cmid
cancels what XCrm couples into cmid while rmid slews, which had made rmid overshoot by 35 to 50 mV at ss_cold,
and a 60 nA bleed keeps the sr side's diode near its level, which had delayed the stop by about 100 ns. At
balance the excess is zero and the aid draws 3 µA. The start-up bench's figures are in the README and the
datasheet.

The bias lines now settle later after the ramp (the ``startup`` row), because the string slews within about
0.7 µs and the replica squarer's tail on NBP follows it. With the sense tail on NBP the figure was 1146 ns at
ss_cold against 848 ns before the aid.

The balance bench now records 3 µs instead of 2 µs. At ss_cold, cmsel 0 its PMOS gate creeps by 0.1 mV over the
last 0.3 µs of a 2 µs record, with or without the aid, and with the aid the measure's 2 % settling bar failed
there (``signoff sim signoff/wakerx.toml balance --corner tt,ss_cold,ff_hot``, 2.02 % of the step against 2.00 % before).

Power-up with the idle line inside the hand-over band
-----------------------------------------------------

*Failure.* The start-up bench, run also with the idle line at cmsel 0.25 and with a 100 mVppd sine burst 0.7 µs
after the power-up reset release, gave no WAKE for the burst on all nine sample runs at cmsel 0.25 (rows
``startup_wake``, ``startup_code`` and ``startup_nowake``; ``signoff sim signoff/wakerx.toml startup --corner
tt,ss_cold,ff_hot -j 8`` at commit 3fc8e27, preamplifier and trim DAC extracted). The power-up codes were 7, 24
and 24 at tt, 1, 30 and 31 at ss_cold and 17, 31 and 31 at ff_hot against a settled code of 16, rmid - cmid at
CAL_DONE was +20 to +224 mV at tt and ss_cold and -62 to -83 mV at ff_hot, one ff_hot sample asserted WAKE on
the idle line, and two ended the power-up calibration with CAL_FAIL. At cmsel 0.5 every run woke in 120.4 to
160.4 ns. Without mismatch the burst did not wake the part at cmsel 0 at tt either (rmid - cmid +202 mV at
CAL_DONE), and at cmsel 0.2 at ff_hot the bias lines were still moving at the release, so the measure gave no
figure.

*Cause.* At a common mode inside the band, kk rises with the bias, from about 0.4 µs after the end of the ramp
at tt, while XCtp still holds the P tail gate tp at VDD. XMk3's current alone slewed tp at about 1 V/µs through the 0.8 V
before the P tail conducts, so the kk sinks pulled fp and fn down with no P current into them, and O1's common
mode lay under 0.2 V from about 2.0 to 3.2 µs after the ramp began at tt, across the reset release at 3.0 µs. The first decisions of the search were taken on a collapsed path. While O1 was down, O2 and cmid sat at
VDD, and the envelope detector's start-up aid, which acts only upwards, carried rmid up with cmid; when O1
returned, cmid fell by about 300 mV, and the balance loop alone brought rmid down by 27 mV in the 1.7 µs from
CAL_DONE to the end of the run (tt, no mismatch, +225 mV at CAL_DONE).

*Attempts.* Attempts 1 and 2 first ran the start-up bench without mismatch, on the schematic, at cmsel 0 and 0.25
at tt and ss_cold and at cmsel 0.2 and 0.25 at ff_hot (attempt 2 also at tt, cmsel 0.5 and at ff_hot, cmsel 0);
attempts 2 and 3 then ran its 21 runs with the preamplifier extracted.

1. A start-up aid on tp alone, switched on while half of XMk3's current exceeds a copy of the replica tail's
   current, sinking four XMk2 currents through a kk mirror. The codes came out within 1 of the settled code and
   ss_cold woke, but tt and ff_hot did not: rmid - cmid at CAL_DONE was +181 to +251 mV. O1 still collapsed from
   about 1.8 to 2.4 µs at tt, because the aid's current grew only with kk's, and the reference followed cmid up.
2. Sixteen XMk2 currents, one NBC unit as the inverter's pull-down, and a downward half of the envelope
   detector's aid. All start-up rows were met with the preamplifier extracted, but the 1 µA pull-down took about
   27 ns to stop the aid, tp overshot to 0.37 V against 0.52 V (tt, cmsel 0.25, sample 1), O1 swung up to 1.68 V before settling, and the
   bias lines settled only 1.58 to 1.79 µs after the ramp at cmsel 0.25, close to the release.
   ``cmstep_settle`` rose from 417.9 to 423.3 ns at tt, and gave the same with the CMOS inverter of attempt 3
   at these sizes, whose switch gate stayed under 1 mV during that bench's step.
3. As 2 with a CMOS inverter and the aid's kk devices at the same W/L with a sixteenth of the gate area, to
   lighten kk. With the start-up bench's 21 runs, rmid - cmid at CAL_DONE reached -14 to -64 mV on five runs at
   cmsel 0.25, one ff_hot sample woke on the idle line there, and two runs still had their bias lines moving at
   the release. The short devices do not stand in the ratio of the long ones; this was not traced further.

*Fix.* The aid in ``cells/preamp.spice`` switches a fixed 16 µA (sixteen NBC units) onto tp, about 4 V/µs on
XCtp, so tp crosses the P tail's dead band before kk's share has grown. It is on while half of XMk3's current
exceeds a copy of the replica tail's current and a 60 nA floor; in balance the copy carries twice that half,
and above the band kk carries nothing and the floor holds the detector high, so the aid is off. A CMOS inverter
drives the switch. The envelope detector's aid has a downward half, the mirror image of the
upward one with the same ratio-set dead band of about 14 mV: while rmid lies over cmid, twice its excess goes
into pg, a third into cmid, and 1.5 times it is pulled out of refp. The new devices stand at the end of their
subcircuits, so the other schematic devices keep their mismatch draws; the drawn preamplifier's extraction
orders its devices anew, so its samples and those of the blocks after it are new draws.

With ``signoff sim signoff/wakerx.toml startup --corner tt,ss_cold,ff_hot -j 7`` at commit f6c9fa2 every run
woke for the burst in 100.4 to 150.4 ns, the power-up code equalled the settled code, and no WAKE rose on the
idle line. At cmsel 0.25 the bias lines settle 1.43 to 1.68 µs after the ramp, against 0.66 to 0.86 µs at
cmsel 0.5, because the start-up of the signal path and the reference's slew couple into them; the locked
``startup`` row runs at cmsel 0.5. rmid - cmid at CAL_DONE lies within -11.2 to +1.9 mV; the ss_cold samples are
new draws, and -11.2 mV lowers the trapezoid threshold there, the highest of the three corners, by about
8 mVppd at the model's 0.73 mVppd a millivolt. ``cmstep_settle`` is 421.9 ns at tt against 417.9 ns: on the
schematic the aid moves it by 0.4 ns (384.3 to 384.7 ns), so the rest comes with the drawing, and placing the
aid's source and switch in the NMOS tail row instead gave 424.5 ns with 6 % more area.

The CI run of commit f6c9fa2 gave the same start-up figures and held every row that held before. Without
mismatch, ``make startup-cm`` woke for the burst in 100.4 to 150.4 ns at cmsel 0, 0.1, 0.2, 0.3, 0.4, 0.65 and 1
at every corner, with the power-up code equal to the settled one. The start-up bench at the seven crossing corners
(``doc/crossings.rst``) did the same at cmsel 0.25 and 0.5. ``make aggressors`` gives 143.75, 37.5 and 181.25 mV
as before, and ``cmstep_nowake`` still wakes in 3 of 15 runs, but at ss_cold, cmsel 0.25 WAKE now also rises
330 ns after the step back. Before the downward half, the first assertion left rmid 153 mV over cmid and ENV -
ENVREF at -216 mV at 1.6 µs, 0.95 µs after the step, against 12 mV and -102 mV now (that wake deck on the
schematic at commits 3fc8e27 and f6c9fa2, run again with the reference's nodes saved). The reference then sat far
over its point for the rest of the run, which hid the step back, and would have hidden a burst too (not
simulated). On the schematic the second assertion comes with the downward half alone, without the P tail's aid. The drawn preamplifier's new
devices reordered its extraction, so every block's mismatch samples are new draws: the threshold's σ over ten
samples is now 2.8 to 3.6 % against 5.6 to 5.8 %, and the PSRR stretch goal is missed by 5 of 90 samples
(``signoff/pending``).

Power-up at the supply and temperature crossings
------------------------------------------------

*Failure.* ``make startup-crossings`` (the start-up bench of commit 1fc625a on the circuits of commit af60218,
preamplifier and trim DAC extracted, no mismatch) ran the power-up at the twelve crossings of 1.62 and 1.98 V with
0 and 100 C at tt, ss and ff, with the line idle at cmsel 0.2 to 0.4. The preamplifier's hand-over ended after
the datasheet's earliest reset release, 2 µs after VDD reaches 1.62 V, in 6 of the 60 runs and less than 500 ns
before it in 14 more, and at tt, 1.62 V, 100 C, cmsel 0.35 its shares were still moving when the burst came. At
ss, 1.98 V, 0 C, cmsel 0.3 it ended 2342.9 ns after the ramp, the bias line NBP was still moving at the release,
the power-up code was 15 against a settled 16 and rmid - cmid was -21.2 mV when the burst came. No run ended with
a code more than one from the settled one or raised WAKE on the idle line.

*Cause.* Saved nodes at ss, 1.98 V, 0 C, cmsel 0.3 on the schematic, with RSTN held low, showed three delays in a
row.

1. The supply ramp lifts the PBC line through about 10 pF of PMOS gate, and XM2's 4 µA brought it down to its
   point 0.5 µs after the ramp. The PTAT core's start-up (XM10) waits for PBC, so every bias line came up late.
2. Inside the band only the part of the shared current that the N replica cannot sink charges tn and kk, about
   1.3 µA of 4.9 µA there and 0.3 to 0.7 µA near the band's edge. kk carried about 2 pF of gate from its 4 µm
   mirror devices and tn the main N tail's 100 µm², and near balance the loop restores kk with about 14 µS (a
   DC sweep of the net current into kk), so the shares came within 5 % only about 1.3 µs after the bias.
3. The P tail aid's floor device (w=0.5 l=4), meant for 60 nA, carries 150 to 220 nA (operating points against
   a 1 µA PBC unit at five corners), so the aid tripped only once kk's share had grown, and tp followed kk 0.3
   to 1 µs late.

*Attempts.* Attempts 1 to 3 ran on the schematic at ss, 1.98 V, 0 C, cmsel 0.3 and at the worst crossings of the
sweep; attempts 2 and 4 also ran ``make startup-crossings``.

1. XM2 and XM3 at three times their units: the bias came up 0.45 µs earlier, but the P tail came within 5 % only
   1.5 µs after the ramp. Doubling or quadrupling the aid's detector copies moved its trip by 0.1 µs.
2. The kk mirror devices 2 µm long at their widths and the aid at 32 µA: kk settled within 0.8 µs, but W/L
   doubled and moved the band, and with the release aid of the fix at ss, 1.62 V, 0 C, cmsel 0.4 the hand-over
   ended 393 ns after the release (the sweep, stopped after 28 runs). After the stability bench's 0.6 V step up kk now fell faster than the P
   replica could lift tp, and ``cmstep_settle`` at ff_hot rose from 196.9 to 422.3 ns (extracted). A switched
   release aid on tp acted too late at a trip of twice XMk3's current and in bursts at 1.25 times (404 to 469 ns
   at ff_hot).
3. The kk devices 2 µm long at half their widths, which keeps W/L and the band, with a proportional release aid:
   at tt, 1.62 V, 0 C, cmsel 0.4 the hand-over still ended 221 ns after the release, held by the 100 µm² on tn.
   The N tails at 0.5 µm with the kk devices left at 4 µm ended 559 ns after it there.
4. The fix below with the floor device at w=1 l=16 (55 to 58 nA at every corner) or at w=0.5 l=4: the aid then
   fired late at a share just over its trip, or fired at a share under the 5 % band and overshot later. The sweep
   gave two runs under 500 ns (218.9 and 491.4 ns), and the original floor gave 507.7 ns after the release at ff,
   1.62 V, 0 C, cmsel 0.4 (four runs at the worst points).

*Fix.* XM2 and XM3 in the bias cell carry 12 µA. Every device on kk is 2 µm long at half its former width, and the
N tails XMtn and XMrtn are 0.5 µm long at half width, which keeps every W/L, the band and the 10:1 tail ratio and
leaves about a quarter of the gate area on kk and tn. The P tail aid sinks 32 µA, trips once XMk3's current
exceeds two copies of the replica tail's current and a 62 to 98 nA floor (w=0.42 l=8), and its detector pulls
with twice the current. A P tail release aid feeds eight times the excess of a 0.8 copy of the replica tail's
current over XMk3's current into tp, so it acts only while the P tail carries more than 1.25 times its share; it
carries nothing in balance. The 2 µm kk devices sit about 23 mV higher on kk than the 4 µm ones, which lifted tnd
and left XMs1 deeper in triode at ss_cold, so the shared current fell by 6 % below the band and the gm deviation
rose to 12.15 % (commit 9074e12); XMk1 is now twice as wide (commit 9fae87f), which restores tnd and brings the
deviation to 8.74 %. The layout's DRC and LVS are clean, and the block grows from 163,571 to 170,284 µm².

The CI run of commit 9fae87f (clean clone, empty HOME) ended with both configurations ``SIGNOFF OPEN``. On three
mismatch samples at each corner the hand-over ends 1385 to 1559 ns before the earliest release at cmsel 0.25
(its shares never leave their band at cmsel 0.5), the power-up code equals the settled one, WAKE rises 100.4 to
170.4 ns after the burst and never on the idle line, and rmid - cmid at CAL_DONE lies within 2.1 mV of its
settled value. ``cmstep_settle`` is 193.1 ns at tt, 221.5 ns at ff_hot and 500 ns at ss_cold, where O1's common
mode is back at 359 mV when the step ends against 84 mV before, ``cmstep_nowake`` wakes in 2 of 15 runs against
3, the CMFB margin is 48.6° at ff_hot against 49.7°, and the PSRR stretch goal is missed by 3 of 90 samples,
46.0 dB at worst, on new mismatch draws. At the twelve crossings with the line at cmsel 0.2 to 0.4 the hand-over
ends 144 to 1999 ns before the earliest release, under 500 ns only at ff and ss, 1.62 V, 0 C, cmsel 0.4, where
the share handed over is about 0.3 µA and the P tail aid trips late (``doc/crossings.rst``); that row stays in
``signoff/pending``. At cmsel 0, 0.1, 0.65 and 1 at the same crossings it ends at least 1363 ns before it.
``make aggressors`` was not run on these circuits.

Benches
=======

Wake bench results depend on the time step
------------------------------------------

*Failure.* Four runs of the wake bench's own decks from the CI configuration were repeated with the transient's
largest step capped at 1 ns instead of the 100 ps that ``tran 100p`` sets, to shorten the runs (about 15 % less
time). Sample 3 of ``wake_sine_mismatch`` then woke after 160 ns where the bench's run does not wake, and ENVREF
moved by 10 mV there and by up to 17 mV in a no-wake run at ff_hot (``nowake_40mvppd_mismatch``, sample 1). The
common-mode step at cmsel 0.25 and ff_hot woke at 70 ns in both.

*Cause.* Those runs were made with ngspice directly on the decks, outside ``signoff sim``, so they did not read the
tool's ngspice settings (the compatibility mode ``hsa`` among them). A deck of the no-wake run at ff_hot, cmsel 0.5
run that way here chose trim code 15 with a 400 ps cap and 16 with 100 ps, and ENV moved by 0.8 mV between two
runs at the same cap, while every run of the same case through ``signoff sim`` chose code 16 with caps from 50 ps
to 1.6 ns and printed ENV and ENVREF within 0.02 mV. Without mismatch that part sits on the boundary between two
codes, so the controller's search can fall either way.

A second effect sets the run time: ngspice lowers its truncation tolerance ``trtol`` from 7 to 1 for a whole circuit
that holds an XSPICE device, and the bridges and the controller are XSPICE devices. The transient then takes
several times the time points that its accuracy needs.

*Fix.* Every transient names its largest step. The wake, calibration and start-up decks take it and the truncation
tolerance as parameters (``tmax``, ``truncation``), 400 ps and 7 (``set xtrtol``). ``make step-check`` runs four wake
cases (sine at ss_cold, cmsel 0, four samples; 40 mVppd at ff_hot, cmsel 1, two samples; the ripple at ff_hot; the
common-mode step at tt, cmsel 0.25), the start-up bench at tt with three samples and the offset bench's calibration
at ss_cold with four samples, each at 200 and 400 ps with a tolerance of 7 and at 50 ps (100 ps for the start-up and
calibration decks) with a tolerance of 1, and ``measure/step_compare.py`` holds every printed figure of each case
to its finest run: counts and codes exactly, times to 1 ns, voltages to 0.2 mV, and the start-up bench's samples
of the logic lines to 1 mV. In the run here of commit ad7ef1c (the cells of the CI run of f736c94) all 36
comparisons agreed. The first comparison of that run flagged those logic-line samples, which are microvolts of
a line at VSS that moved by 2 µV, so they got their 1 mV tolerance. Samples 3 and 4 of the sine case did not wake at
any setting, as in CI. A 2.8 µs no-wake run at ff_hot fell from 67 s of one core to 37 s. With the step at 800 ps the
calibration's mean C2 common mode (``c2_cm_v``) moved by 0.3 mV against the 50 ps run in the three no-wake cases
at ff_hot, so 800 ps was not kept.

Controller
===


The controller (``rtl/wake_ctrl.sv``) is checked by two benches. ``signoff sim signoff/wakerx.toml logic`` runs the
self-checking testbench and the reset test in Icarus on the RTL. ``signoff sim signoff/wakerx.toml flow`` places and
routes the controller with the stock flow on sky130hd, runs the same two testbenches and a listening run on the
routed netlist, and times and powers it with OpenROAD. Each bench works in its own run folder.

Flow bench stopped by its own time limit
----------------------------------------

*Failure.* In the clean-clone CI run of commit 53e6441 every row of the flow bench gave no value: ``flow/run.py``
stopped the stock flow's make after its limit of 300 s of wall time, when the flow had already written its final
report. That machine ran the unchanged gm and stability benches 1.2 and 1.5 times slower a run than the machine
of the CI run of commit b54e8ad, where the flow took 197 s, and both sign-off configurations ran at once.

*Cause.* A limit in seconds of wall time depends on the machine and its load.

*Fix.* ``flow/run.py`` no longer limits its tools' time. The bench's ``minutes`` in ``signoff/wakerx.toml``, which
signoff enforces, stops a hang, and is 20 instead of 6. The CI run of commit 3b261be then gave every flow figure
as before.

Listening current of the controller over its share
--------------------------------------------------

*Failure.* The first cut of the controller drew 473 µW at the typical library corner, or 263 µA at 1.8 V, against
the 100 µA of ``listen_current_logic``. That figure came from the stock flow and the first cut's ``flow/timing.tcl``,
run by hand, with an input activity of 0.05 and OpenSTA's default activities elsewhere.

*Cause.* The power report showed the clock pins of the 34 flip-flops at about 4 µW each, and five clkbuf_16 clock
buffers at about 27 µW each. While listening only the wake filter (seven flip-flops) has work to do.

*Attempts.* Every figure below is ``listen_ua`` of the flow bench, with the activity read from a gate-level run of
the routed netlist that listens to an idle line for 400 cycles (``flow/tb_listen.sv``).

=============================================================================  =========
Change                                                                         listen_ua
=============================================================================  =========
Clock gate (dlclkp) on the search registers while listening, stock buffers     123 µA
Clock buffers limited to clkbuf_2 and clkbuf_4, no gate                        119 µA
Both                                                                           62.0 µA
=============================================================================  =========

With the gate alone, the clock tree builder still used 11 clkbuf_16 cells, two of them as delay buffers that balance
the ungated branch against the gated one, so the free-running clock net alone drew about 140 µW. The run without the
gate was made on a copy of the project with the first cut's RTL and the new flow settings (``SIGNOFF_DIR=... python3
flow/run.py``).

*Fix.* Both are kept. The search registers run from a clock gated with ``phase != LISTEN``, and ``CTS_BUF_LIST``
holds the two small clock buffers. The gated RTL was compared with the first cut cycle by cycle in Icarus over
300,000 cycles of random decisions and resets, with 775 wake events, and no output differed. The flow bench then
gives 62.0 µA, a setup slack of 4.39 ns (slow corner) and a hold slack of 0.087 ns (fast corner), both with the 5%
derate (``signoff sim signoff/wakerx.toml flow``).

Note that OpenSTA takes the activity over the time span of the VCD file, not from time zero. Two listening runs whose
dump started 0.56 µs and 10.56 µs after time zero gave 221.6 µW and 220.5 µW.

Routed netlist read after the testbenches' strobes
--------------------------------------------------

*Failure.* The routed netlist failed 7 checks of the self-checking testbench and gave one unknown output when it
was simulated with the kit's cell models and ``-DUNIT_DELAY=#1``. The cycle count read 50 and the reset values were
wrong at their strobes.

*Cause.* The cell models put the unit delay on every flip-flop and none on gates. With 1 ns, each output moved 1 ns
after its clock edge, and the asynchronous reset passes two flip-flops (the synchronizer, then the register). The
testbench reads outputs 0.1 ns to 1 ns after an edge.

*Fix.* The flow bench simulates with ``-DUNIT_DELAY=#0.01``. All checks then pass on the routed netlist, and the
reset test finds no unknown output.

CAL_FAIL rule not held by the testbench
---------------------------------------

*Failure.* A copy of the controller whose CAL_FAIL ignored whether every decision agreed, and looked at the end
code alone, passed the self-checking testbench. This was one of 15 altered copies of ``rtl/wake_ctrl.sv`` run in
Icarus outside the benches. Thirteen others (wake on 3 decisions, release on 15, the lower bits cleared on one vote
or only on three, sampling one cycle early, no HALF, a wrong start code, one more latency cycle, a shorter
hand-over, no gate of WAKE by CAL_FAIL, and no reset of ``votes``, ``wake`` or ``cal_fail``) each failed the
testbench or the reset test.

*Cause.* The offsets beyond the trim range gave only runs in which every decision agreed, so both rules gave the
same CAL_FAIL.

*Fix.* The testbench calibrated at 17.2 and −17.2 LSB with one lower-bit decision flipped, so the code still ended
at 00000 or 11111 and CAL_FAIL had to stay low.

That rule was wrong at both ends. A part whose best code was 00000 or 11111 saw every decision agree and raised
CAL_FAIL, and a part far beyond the range cleared it on one minority vote. The controller now applies an end
code with the half step off and takes three more decisions. CAL_FAIL rises when their majority says that the
residual still points out of the range (above zero at 00000, below zero at 11111). The testbench calibrates at
±15.2 LSB (end code, residual back into the range, CAL_FAIL low), ±15.8 and ±17.2 LSB (CAL_FAIL high), also with
one decision of the end check flipped. The last copy, without a reset of ``low_run``, passes both
benches, because an unknown count is cleared by the first high decision and never reaches an output.

Testbench coverage
------------------

========================================  =========================================================================
Case                                      Check
========================================  =========================================================================
Offset sweep over ±2 LSB, step 0.05 LSB   code equals a reference search, residual within 0.5 LSB, no CAL_FAIL
Offset sweep over ±18 LSB, step 0.5 LSB   code and CAL_FAIL equal the reference, residual within 0.5 LSB wherever
                                          CAL_FAIL is low, 59 cycles at an end code and 50 elsewhere
Calibration length                        50 cycles from RSTN to CAL_DONE, printed as ``cal_cycles``
Range ends                                offsets of ±15.2, ±15.8 and ±17.2 LSB: code 00000 or 11111, CAL_FAIL
                                          low where the residual points back into the range (±15.2 LSB) and
                                          high where it points out, in 59 cycles
One wrong vote in every trial             in four passes the decision one before the middle vote, the middle,
                                          the last and the one after it is flipped in every bit: code equals
                                          the reference
One wrong vote in the end check           code and CAL_FAIL equal the reference at all six range-end offsets
Comparator stuck at 0 and at 1            code 11111 or 00000 with CAL_FAIL, WAKE held low
Wake filter                               WAKE rises on the fourth high decision and falls on the sixteenth low one
Reset in a search and while awake         reset values at once, then a new 50-cycle calibration to the same code
Every cycle                               code, SHORT, CALSEL and HALF still while listening, WAKE low until
                                          CAL_DONE, no unknown output
========================================  =========================================================================

The analog side is modelled as a path that settles 50 ns after the code or a control moves (a decision taken
earlier is wrong) and a comparator that decides at each rising edge and gives D 1.5 ns later. The reset test
(``tests/logic/tb_reset.sv``) starts with RSTN and D unknown, scrambles D between 0, 1 and unknown during every
reset and for six cycles after it, and resets from power-up, during a search, while listening, for 2 ns, and with
the clock stopped.

Transistor threshold
====================

``measure/threshold.py`` measures the wake threshold of the transistors for the model bench. It runs the whole
receiver in listening mode at the calibrated code, with steady 25 MHz bursts at three to five amplitudes of each
shape in one ngspice run of ``benches/threshold.sp``, takes the least of the four ENV - ENVREF samples at the
rising CLK edges of one burst period, and finds the amplitude where that figure rises through zero. The runs
below used a trial entry for this command bench in ``signoff/wakerx.toml`` (``command = "python3 -m
measure.threshold"``, with the receiver's six blocks in ``cell``), which was not kept; the module's own entry
point and its ``SIGNOFF_TRAPEZOID``, ``SIGNOFF_SINE`` and ``SIGNOFF_STEP`` settings were removed later, and the
model bench is its only caller.

The thresholds below come from the default amplitudes (trapezoid 50, 65 and 80 mVppd, sine 60, 80 and 100 mVppd)
with the 200 ps step, schematic, no mismatch (``signoff sim signoff/wakerx.toml threshold --corner C -j 1
--samples 0 --at cmsel=S``). The calibration chose code 15, or 16 at ss_cold, cmsel 0 and at ff_hot, cmsel 1.
At ff_hot, cmsel 1 the trapezoid figure was already +1.25 mV at 50 mVppd, so the call failed for want of a
bracket, and that row was run with ``--at trapezoid=0.04:0.055:0.07``. Each call took 50 to 55 s of ngspice
CPU time on one core.

=========  =====  =================  ============
Corner     cmsel  Trapezoid (mVppd)  Sine (mVppd)
=========  =====  =================  ============
tt         0      61.14              83.43
tt         0.5    58.28              81.95
tt         1      54.62              76.60
ss_cold    0      67.99              93.31
ss_cold    0.5    62.98              88.38
ff_hot     0.5    52.94              73.29
ff_hot     1      49.00              67.68
=========  =====  =================  ============

With a 100 ps step at tt, cmsel 0.5 the six points moved by at most 0.025 mV, and the thresholds taken from
them moved by 0.006 mVppd (trapezoid) and 0.031 mVppd (sine) (``--at step=1e-10``).

The threshold agrees with the wake bench at tt, cmsel 0.5. A 56 mVppd trapezoid does not wake the receiver within
2 µs, and a 61 mVppd trapezoid wakes it after 240 ns (``signoff sim signoff/wakerx.toml wake --corner tt -j 1
--samples 0 --at cmsel=0.5 --at vppd=0.056 --at shape=0 --at shift=0 --at ripple=0 --at cmstep=0``, and the same
with ``--at vppd=0.061``).

Envelope not settled 400 ns after the burst start
-------------------------------------------------

*Failure.* The first deck sampled the burst period from 360 to 400 ns after the burst start and compared it with
the period before. At tt, cmsel 0.5 the least sample still moved by 0.19 mV between the two periods at 80 mVppd
(trapezoid), over the 0.1 mV allowed (``signoff sim signoff/wakerx.toml threshold --corner tt --at cmsel=0.5``).

*Cause.* The run starts from the operating point, which is not the state of the clocked comparator. ENVREF
starts at 0.983 V and climbs to 0.996 V at every amplitude while ENV climbs with it, and the figure approaches
its final value with a time constant of about 70 ns, slower than the 52 ns of the filter alone. The wake bench
shows the same climb of ENVREF, from 0.983 V to 0.996 V, in the 200 ns after CALSEL falls and the comparator
starts to compare ENV with ENVREF.

*Fix.* Each run now lasts 620 ns and the figure is the period from 560 to 600 ns after the burst start. The
change from the period before is at most 0.04 mV at tt, ss_cold and ff_hot, cmsel 0.5. At ss_cold the figure at
65 mVppd peaks at +2.38 mV and falls by 0.02 mV a period after that, so a slow component is left there.

Threshold interpolated on amplitude squared
-------------------------------------------

*Failure.* The threshold was first interpolated linearly in the amplitude squared between the two amplitudes
around the zero. At tt, cmsel 0.5 this gave 58.85 mVppd for the trapezoid and 82.21 mVppd for the sine. A run
with added amplitudes at the thresholds of the three-point parabola below then measured +0.147 mV at 58.4 mVppd
(trapezoid) and -0.022 mV at 81.9 mVppd (sine), so the interpolation read about 0.6 and 0.3 mVppd high
(``signoff sim signoff/wakerx.toml threshold --corner tt --at cmsel=0.5 --at trapezoid=0.05:0.0584:0.065:0.08
--at sine=0.06:0.0819:0.08:0.1``).

*Cause.* The figure is close to linear in amplitude and bends over slightly (at tt it rises by 18.3 mV from 50
to 65 mVppd and by 17.4 mV from 65 to 80 mVppd). At the threshold O2 swings by about 0.2 V on each side, far
beyond the squarers' square-law range, so each squarer follows its larger gate as a peak detector does, and the
gain stage compresses on top of that.

*Fix.* The threshold is now the zero of the parabola in amplitude through the two bracketing points and the
nearer neighbour (the line through the pair when only two amplitudes are given). From the three default
amplitudes of each shape the parabola gives 58.28 and 81.96 mVppd at tt, within 0.03 mVppd of the four-point
figures of 58.28 and 81.93 mVppd.

Model
=====

The ``model`` bench (``python3 -m model.bench``) predicts the wake threshold from runs of the receiver's own
blocks and compares it with ``measure/threshold.py``. It calibrates the sample with the controller and the
transistor comparator, then runs ``model/blocks.sp`` once at that code. That deck gives the gains A1 and A2 at
25 MHz against line common mode, the path's response from the line to O2 at the odd harmonics of the burst up
to the 15th, the static transfer from the line to O2 and to ENV - ENVREF, the replica voltage ITH·R_T, the
envelope filter's pole, ``.noise`` estimates, the offset points and the supply coupling at 10 MHz.
``model/receiver.py`` shapes one period of the burst by the path's response, passes it through the static
curves and the filter to its periodic steady state, takes the least of the four clock-edge samples and solves
for the amplitude at which that sample is zero. When ``cmsel`` is not given, the bench runs at 0 (0.5 in the runs of this table and the next) and says so.
With ``--at transistors=0`` it skips the transistor runs and takes under a minute.

The figures below come from ``signoff sim signoff/wakerx.toml model --corner C -j 1`` on the schematic without
mismatch, cmsel 0.5 (code 15 at every corner). Thresholds are in mVppd. The formula is 2·ITH·R_T/(A1·A2) with
k = 1.

=========  =========  ===========  =====  =====  ===========  =====  =======
Corner     Trapezoid  Transistors  Error  Sine   Transistors  Error  Formula
=========  =========  ===========  =====  =====  ===========  =====  =======
tt         57.81      58.28        0.81%  81.11  81.93        1.00%  49.73
ss_cold    62.78      62.99        0.33%  88.72  88.48        0.26%  53.66
ff_hot     52.50      52.97        0.89%  72.63  73.36        0.99%  46.08
=========  =========  ===========  =====  =====  ===========  =====  =======

The ff_hot row was run before the amplitudes sent to the transistor runs were rounded (see below), which does
not change its figures because its first amplitudes bracketed both thresholds. A whole run took 100 to 107 s of
one core, and a run with ``--at transistors=0`` 40 to 50 s, of which the calibration takes about 15 s.

The model's thresholds against line common mode are below, in mVppd (``signoff sim signoff/wakerx.toml model
--corner C -j 1 --at cmsel=0,0.25,0.5,0.75,1 --at transistors=0``, with ``-j 2`` at ff_hot). The code was 15 or
16 in every run. At tt the transistor figures of the "Transistor threshold" entry agree within 1.2 % at cmsel 0
and 1 (61.14 and 83.43 mVppd at cmsel 0, 54.62 and 76.60 mVppd at cmsel 1).

=========  =====  =========  =====
Corner     cmsel  Trapezoid  Sine
=========  =====  =========  =====
tt         0      60.44      83.28
tt         0.25   57.43      79.94
tt         0.5    57.81      81.11
tt         0.75   56.49      79.24
tt         1      54.19      75.96
ss_cold    0      67.61      94.16
ss_cold    0.25   65.95      92.54
ss_cold    0.5    62.78      88.72
ss_cold    0.75   60.76      86.36
ss_cold    1      58.67      83.44
ff_hot     0      51.76      70.05
ff_hot     0.25   52.11      72.06
ff_hot     0.5    52.50      72.63
ff_hot     0.75   50.47      69.79
ff_hot     1      48.56      67.10
=========  =====  =========  =====

These runs print the other figures as well. At cmsel 0 the ``.noise`` estimate of ENV - ENVREF was 333 to 399 µV
rms and the idle margin 38 to 57 mV. The false-wake probability that the bench printed then is replaced by the
idle margin in σ (entry "False-wake probability underflowed" below).

With mismatch the bench runs as it does without. Two samples at tt, cmsel 0.5 calibrated to codes 15 and 16 and
gave 55.52 to 55.92 mVppd (trapezoid) and 77.73 to 78.27 mVppd (sine), a residual offset of -1.37 to +0.13 mV
against a trim step of 1.55 to 1.68 mV, and 53.3 to 53.8 dB of PSRR (``signoff sim signoff/wakerx.toml model
--corner tt --samples 2 -j 2 --at transistors=0``).

The planted fault was first ``replica_resistor_length.patch``, which doubled both halves of R_T and moved the
model's thresholds at tt to 140.5 mVppd (trapezoid) and 226.2 mVppd (sine). In the CI run of commit e4600e5 it
was not caught: at ss_cold and cmsel 0 the model's static curve ends before the detector reaches its doubled
reference (no crossing up to 242.8 mVppd), so the bench stopped without a figure and the row gave an error, not
a failure. The fault is now ``tests/faults/replica_resistor_half.patch``, which draws both halves of R_T at half
length, aimed at ``model_threshold_trapezoid`` (at least 40 mVppd, model alone at cmsel 1). Applied to a copy of
the project it gives 24.2 mVppd at ff_hot and 26.9 mVppd at ss_cold (``signoff sim signoff/wakerx.toml model
--corner ff_hot,ss_cold -j 2 --samples 0 --at cmsel=1 --at transistors=0`` in the copy).

Static curves from operating points too slow
--------------------------------------------

*Failure.* The first deck took the static curve from a ``dc`` sweep of 401 points and the block deck took 3
minutes at tt instead of the 18 s it took outside the sign-off tool. An ``op`` loop of 151 points still took 100 s.

*Cause.* Under the sign-off tool's ngspice settings (``ngbehavior=hsa``) every operating point of this receiver
goes through dynamic gmin stepping and costs about 0.4 s, and a ``dc`` sweep point costs as much.

*Fix.* The deck ramps the line differential up and back in a 30 µs transient (10 mV/µs on each side), and the
model averages the two directions on one grid, which cancels the filter's lag to first order. At ±50 mVppd the
two directions differ by 5.7 mV in ENV - ENVREF at tt. The thresholds moved by less than 0.1 mVppd from those
of the ``op`` loop (54.07 and 81.65 mVppd against 54.06 and 81.71 mVppd with the model then in use). The block
deck now takes about 25 s.

Trapezoid threshold 7 % low
---------------------------

*Failure.* With the burst scaled by the path's gain and delayed by its phase at 25 MHz, the model gave 54.07
mVppd for the trapezoid at tt against 58.32 mVppd from the transistors (7.28 %), and 58.16 against 62.98 mVppd
at ss_cold (7.6 %). The sine agreed within 0.4 % at tt and 1.8 % at ss_cold (``signoff sim signoff/wakerx.toml
model --corner tt -j 1``, and ``--corner ss_cold --at transistors=0``).

*Cause.* The path from the line to O2 has lost 37° at 25 MHz and keeps only 9 % of its low-frequency gain at
375 MHz, so the trapezoid's 2 ns edges arrive at the squarers several nanoseconds long. The rectified dips at
each edge are then wider than the fundamental's scaling shows. A sine has no harmonics, so it was not affected.

*Fix.* The deck measures the path's response at the odd harmonics 1 to 15, and the model filters the line
waveform with it before the static curve. The trapezoid error fell to 0.81 % at tt and 0.33 % at ss_cold (table
above).

Calibration and block runs disagreed at reset
---------------------------------------------

*Failure.* Without mismatch at tt the reset-state output of the block deck differed by 2.23 µV from the one that
the calibration transient gave, over the 1 µV of ``measure.calibrated.same_sample``, so the bench stopped. The
``psrr`` bench fails the same way at that corner without samples (``signoff sim signoff/wakerx.toml psrr
--corner tt --samples 0 -j 1 --at cmsel=0.5``).

*Cause.* The transient's initial operating point and a plain ``op`` stop at different points inside the
solver's tolerance.

*Fix.* The model bench ties the two runs with its own limit of 20 µV. The ten mismatch samples of ``psrr`` at
tt, cmsel 0.5 lie at least 53 µV apart at reset (``signoff sim signoff/wakerx.toml psrr --corner tt --at
cmsel=0.5``), so a run of another sample still fails.

The transistor threshold runs were at first left without this check. ``benches/threshold.sp`` now takes an
operating point with every logic line low before its bursts and prints ``reset_output``, and
``measure/threshold.py`` holds it to the calibration's within the same 20 µV. In ``signoff sim
signoff/wakerx.toml model --corner tt --samples 2 -j 4 --at cmsel=0`` both samples and the run without mismatch
printed the calibration's reset state to within 0.001 µV (-174.97, -161.40 and -176.50 mV), and the thresholds
without mismatch were those of before (61.108 and 83.498 mVppd).

Transistor runs refused the model's amplitudes
----------------------------------------------

*Failure.* At ss_cold ``measure.threshold`` rejected both calls: its deck echoes each amplitude with six digits
and the check reads it back within one part in a million, which an amplitude such as 0.10202261 Vppd misses.

*Fix.* The bench rounds the amplitudes to 10 µVppd before the call, and it widens and retries only when the
amplitudes do not bracket the threshold.

CI over 30 minutes with the model and the flow
----------------------------------------------

*Failure.* The CI run of commit e4600e5 (``bash .ci/run`` on a clean clone) took 34 min 10 s of wall time and
236 min of CPU time, over the 30 minutes that CI is given. Of the CPU time the wake bench took about 130 min, the
offset and PSRR benches 61 min, the start-up bench 25 min and the model bench 12.5 min (from the run folders'
times).

*Cause.* The sign-off tool starts the runs in the order of the rows, locked rows first. The three start-up runs
with mismatch, each about 4.5 minutes under load, came after the wake bench's project rows and ran almost alone
for the last 4 minutes. The model ran nine runs: three whole runs for ``threshold_agreement`` and three runs of
the model alone for each of its two project rows. The sine phase row ran a clock-aligned start that
``wake_sine_100mvppd`` already runs.

*Fix.* The project rows are ordered longest first (start-up samples, common-mode steps, ripple phases, then the
sine rows). The model bench runs at cmsel 0 when no cmsel is given, where the sine threshold is highest and the
model's agreement was least, so ``model_threshold_sine`` shares the three runs of ``threshold_agreement``; only
the trapezoid row runs the model alone, at cmsel 1, where that threshold is lowest. The sine phase row runs the
starts 2.5, 5 and 7.5 ns after the edge, and the start on the edge stays with ``wake_sine_100mvppd``.

The CI run of commit 6ce7fbc with these changes still took 34 min 14 s, with 249 min of CPU time. The runs now
kept all 8 cores busy from 09:42:39 to 10:14:11, so the CPU time itself had to fall. ngspice had used its
default sparse solver. With ``options = "klu"`` in ``signoff/wakerx.toml`` a short wake run at tt took 52.5 s
of one core against 63.1 s, with the same figures to the last printed digit, and the offset, PSRR, stability,
gm, balance, start-up and model rows at tt (two samples where they have any) gave the figures of that CI run
(``signoff sim signoff/wakerx.toml offset psrr stability balance gm model startup --corner tt --samples 2`` on a
copy). ngspice refuses ``.noise`` under KLU, so ``model/blocks.sp`` sets the sparse solver for itself.
The CI run of commit 9b350ce, with KLU, took 27 min 41 s of wall time and 197 min of CPU time, and its
least and greatest figures of every row agree with those of the run of commit a26c9be to four digits, except
the start-up time at ff_hot (724.8 against 724.9 ns).

The next CI run (commit bc56356, whose change from 9b350ce is in Python only) stopped in the start-up bench: at tt,
mismatch sample 2, ngspice gave up with a time step too small 270 ns into the supply ramp, although the same
sample had run in the run of 9b350ce. The start-up deck now sets the sparse solver for itself, as the model's
noise deck does, so KLU serves only the benches whose runs start from a full supply.
The CI run of commit 07de2a8 then passed in 29 min 8 s with 209 min of CPU time, and gave the same figures.

Wake trace with a repeated time
-------------------------------

*Failure.* The CI run of commit 274aabd, on the CI's own machine, stopped in ``nowake_40mvppd_mismatch``: at
ff_hot, cmsel 0.5, 40 mVppd, sample 1, ``measure/wake_metrics.py`` refused ``wake_traces.txt`` because its time
column does not increase. The same run had passed here in the CI run of 07de2a8. That run's traces were not
kept, so its printed times could not be read.

*Cause.* ``wrdata`` prints 11 significant digits unless ``numdgt`` is set. The first step after a breakpoint is
far shorter than that resolution allows for: among the 130 wake traces of the runs here, the smallest step was
4.0e-16 s at 1295 ns (3.1e-10 of the time) and, in this very run, 9.9e-16 s at 500.1 ns (2.0e-9 of the time),
while 11 digits resolve 1e-10 to 1e-11 of it. A run whose arithmetic differs in the last bits, as on another
processor, can take a first step short enough to print as a repeated time.

*Fix.* Every deck that writes vectors with ``wrdata`` sets ``numdgt=16``, which prints 17 significant digits and
so every double exactly (``benches/wake.sp``, ``threshold.sp``, ``startup.sp``, ``balance.sp``, ``gm.sp``,
``stability.sp``, ``psrr.sp`` before its curves, and ``model/blocks.sp``); ``tests/test_decks.py`` holds them to
it. ngspice adds a positive step to each accepted time point, so the measurement still refuses a time that does not
increase, which at full precision only a garbled trace can hold. The wake trace grew from 12.9 to 17.2 MB. The rerun of that case here (``signoff sim
signoff/wakerx.toml wake --corner ff_hot --samples 2 --at cmsel=0.5 --at vppd=0.04 -j 4``) printed the figures
of before: no wake, ENV 1.0653 V and ENVREF 1.1011 V.
The CI run of commit f736c94, which also holds the transistor threshold runs to the calibration's sample, passed
here in 26 min 17 s of wall time with the figures of the run of 07de2a8.

False-wake probability underflowed
----------------------------------

*Failure.* The model bench printed a false-wake probability over one second of listening. The idle margin was
about 100 times the ``.noise`` estimate of ENV - ENVREF, so the probability underflowed to 0 at every corner, with
base-10 logarithms of -2786 to -12398 in the runs of commit 9c0137b. It left out mismatch, the comparator's own
noise and the aggressors that do wake the part: a 200 mV idle common-mode step woke it in 3 of the 15 runs of
``cmstep_nowake`` (``signoff run signoff/wakerx.toml`` of commit 5dbd446).

*Cause.* A Gaussian tail 100 σ out says nothing about a real part. What sets the false-wake rate is how far the
margin is from the noise that the estimate covers, and which disturbances close it.

*Fix.* The bench now prints the idle margin in mV at ENV - ENVREF (``idle_margin_mv``), as the slow square line
differential that lifts ENV - ENVREF by as much (``idle_margin_mvppd``, through the static curves), and over the
decision noise (``idle_margin_sigma``). The decision noise adds the comparator's own noise to the detector's.
``model/blocks.sp`` runs a third ``.noise`` analysis with its output at the comparator's preamplifier (pa - pb)
and a summary of every device's share, written to ``comparator_noise.txt``. ``model/receiver.py`` sums the
comparator's devices there, and takes the preamplifier's gain as the other devices' noise at pa - pb over the
noise at ENV - ENVREF, which they all reach through. Both ``.noise`` runs see the StrongARM in reset, because the
clock is parked low. The table went to a file because ngspice's notes on stderr broke into the printed lines.
Without mismatch the gain is 7.48 at tt, 6.60 at ss_cold and 8.22 at ff_hot, and the comparator adds 208 µV
rms to the detector's 287 µV at tt (``signoff sim signoff/wakerx.toml model --corner tt,ss_cold,ff_hot --samples
0 --at cmsel=0,0.5,1 --at transistors=0 -j 2``, commit b6ab417). The gain is that of the idle point, where ENV -
ENVREF sits about 60 mV below the trip and the pair is partly steered. Operating points of a copy of the ss_cold
block deck with the line moved by 0, 4 and 8 mV, run outside the configuration and not kept, gave chords of 5.6
and 6.7 about that point. The StrongARM's own noise is not in the estimate. Were it as large as 1 mV rms at its
input, it would add 125 µV at ENV - ENVREF through the least gain at ff_hot (7.98) and lower the worst margin
below from 88.4 to about 85 σ. The block runs took 15.5 to 19.0 s of CPU in those nine runs, against 17.9 s at
ss_cold, cmsel 0 before the per-device run was added.

The worst of ten mismatch samples has 88.4 σ (37.0 mV, sample 10) at ff_hot, cmsel 1, 138.7 σ at tt, cmsel 1,
and 182.7 σ at ss_cold, cmsel 0 (``signoff sim signoff/wakerx.toml model --corner C --samples 10 --at cmsel=X
--at transistors=0 -j 2`` at commit b6ab417). Without mismatch the figure moves by less than 0.6 % over cmsel 0,
0.5 and 1 at each corner (95.2 to 95.3 σ at ff_hot). The project row ``idle_margin_sigma`` holds ff_hot, cmsel 1
on the runs of ``model_threshold_trapezoid_mismatch`` to at least 9 σ, and ``make low-threshold-tt`` prints it
at tt (138.7 σ at commit 6eaf1ad, the same draws as above). The aggressors are the next entry.

Idle common-mode steps of 12.5 to 44 mV wake the part (open)
------------------------------------------------------------

*Failure.* ``make aggressors`` (``measure/aggressors.py``) searches, at each corner, the smallest 10 MHz square
supply ripple and the smallest idle common-mode step that wake the receiver, by four spaced levels and four
bisection steps over wake runs. Its first version ran the step from cmsel 0.25 alone, where every waking run of
``cmstep_nowake`` had started, and found 56.25 mV at tt, 87.5 mV at ss_cold and 168.75 mV at ff_hot (commit
77f967c, 36 runs). Spot runs at the largest quiet level of each corner from cmsel 0.15, 0.2, 0.3 and 0.35 then
woke the part at tt from 0.3, at ss_cold from 0.3 and 0.35 and at ff_hot from 0.15 and 0.2 (``signoff sim
signoff/wakerx.toml wake --corner C --samples 0 --at vppd=0 --at shape=0 --at shift=0 --at ripple=0 --at
cmstep=S --at cmsel=0.15,0.2,0.3,0.35 -j 2``), so cmsel 0.25 was not where the part wakes most easily.

*Fix of the search.* At each level the step now starts from eight common modes, cmsel 0.1 to 0.45, two runs at a
time, and the level wakes as soon as one of them does. The common modes that woke at the least level so far run
first. ``make aggressors`` at commit ff9d1d6 gave:

=========  ======================  =============  ===========  ================================
Corner     Ripple                  Waking step    Quiet step   Idle common mode that wakes
=========  ======================  =============  ===========  ================================
tt         no wake up to 800 mVpp  31.25 mV       25.0 mV       0.58 V (cmsel 0.3)
ss_cold    no wake up to 800 mVpp  12.5 mV        6.25 mV      0.60 V (cmsel 0.35)
ff_hot     no wake up to 800 mVpp  43.75 mV       37.5 mV       0.46 V (cmsel 0.2)
=========  ======================  =============  ===========  ================================

The run made 98 wake runs in 3931 s of CPU and 33 minutes on two cores. The ripple at 800 mVpp also stayed
quiet when it started 2.5, 5 and 7.5 ns after a clock edge, at every corner (the ripple command of the datasheet's
section "Aggressors that wake the part", commit 80dc162). At ss_cold a 12.5 mV step from 0.60 V lifts ENV to a peak of 1.019 V,
against an idle ENVREF of 0.822 V, and wakes the part 110 ns after the step, while a 6.25 mV step lifts ENV by
22 mV only. Such a threshold fits the collapse of O1's common mode inside the hand-over band (entry "O1 common
mode lost on a line common-mode step inside the hand-over band"), although these runs save O2 and ENV but not
O1, so it was not checked. Its fix belongs to the hand-over stack, and ``cmstep_nowake`` stays open. The step figures hold for the
hand-over stack of that commit only, and ``make aggressors`` must be run again after it changes.

With the N tail's current limit (drawing of commit 1a42ae1), ``make aggressors JOBS=5`` gave a smallest waking
step of 143.75 mV at tt (cmsel 0.25), 31.25 mV at ss_cold (cmsel 0.35) and 181.25 mV at ff_hot (cmsel 0.2), with
137.5, 25.0 and 175.0 mV quiet, and again no wake from the ripple up to 800 mVpp (156 wake runs, 6746 s of CPU).

Comparator trip and detector offsets while listening
====================================================

The receiver wakes where the comparator, while listening, first decides that ENV is above ENVREF. The
comparator's offset there is not trimmed by the calibration, so the model bench measures it on each sample.
``benches/listen_offset.sp`` holds the whole receiver at the calibrated code and listening (SHORT, CALSEL and HALF
low through the 1 kΩ drivers), with the real clock through 50 Ω and a differential DC level on the idle line
through the 50 Ω line resistors. The level is held for 300 ns, ramps up for 600 ns and ramps back down for
600 ns, between the line levels at which the block runs' static ENV - ENVREF is 12 mV below and above zero.
``measure/listen_offset.py`` samples ENV - ENVREF at every rising CLK edge and reads the decision from D at the
next rising edge, as the controller reads it. The run prints the reset state, which must be that of the
calibration within the model bench's 20 µV.

============================  ==========================================================================
Figure                        Meaning
============================  ==========================================================================
``comparator_offset_mv``      ENV - ENVREF at which the decisions turn high on the up ramp (rising trip)
``comparator_hysteresis_mv``  rising trip less the trip at which they turn low on the down ramp
``comparator_kick_mv``        clocked ENV - ENVREF at the end of the hold less its unclocked level at the
                              start, which the comparator's kickback leaves on the filter capacitors
``comparator_level_mv``       the rising trip less the kick, the trip in the block runs' static terms
``balance_offset_mv``         rmid - cmid of the threshold reference while idle, from the block runs
``squarer_offset_mv``         static ENV - ENVREF with O2 at the replica's own differential (both
                              polarities averaged), plus the balance offset
``*_shift_*_mvppd``           each term times the threshold's change per mV of trip, at the input
============================  ==========================================================================

Each trip is the middle of the two samples between which the decisions change, 0.4 mV apart. The run fails when
the decisions never change on a ramp, change more than once, change in the wrong sense, change within three
decisions of a ramp's end, or when D is between the logic levels. It takes 16 to 19 s of one core at tt and
ss_cold (from the run folders' file times of the runs below).

The transistor threshold is now the amplitude at which the least clock-edge sample reaches the rising trip,
and each decision of its sampled period must agree with the trip points within 1 mV (the rising trip after a
low decision, the falling one after a high decision). The model solves for the same level in its static terms.
The threshold runs last 630 ns, so that D still shows the last sampled decision.

With a 2 mV source in series with the comparator's ENV input (a copy of the cells, ``signoff sim
signoff/wakerx.toml model --corner tt``, no mismatch, cmsel 0), the trip moved by the expected -2 mV and the
thresholds by the trip times the model's sensitivity:

============  ===========  ==========  ===========  =========  =================================
Shape         Transistors  With 2 mV   Change       Expected   Model, without and with
============  ===========  ==========  ===========  =========  =================================
Trapezoid     62.85        61.11       -1.73        -1.77      62.83, 61.08
Sine          84.68        82.27       -2.41        -2.51      85.25, 82.78
============  ===========  ==========  ===========  =========  =================================

Thresholds are in mVppd. ``comparator_offset_mv`` was -0.006 mV without the source and -1.991 mV with it.

With the final cells, ``threshold_agreement`` holds on two samples a corner: the model is within 0.03 to
0.79 % of the transistors at tt, 1.19 to 3.74 % at ss_cold and 0.78 to 1.66 % at ff_hot, and within 2.13 %
without mismatch (``signoff sim signoff/wakerx.toml model --corner tt,ss_cold,ff_hot --samples 2 -j 2``).
That run's ``model_threshold_sine`` is 101.06 mVppd at ss_cold, cmsel 0, over its limit of 100 (see below).

Comparator: memory of the last decision
---------------------------------------

*Failure.* The first listening runs found the comparator's trip depending on its last decision. Without
mismatch at tt, cmsel 0, the decisions turned high at +2.75 mV and low at -2.76 mV of ENV - ENVREF
(``signoff sim signoff/wakerx.toml model --corner tt -j 2``). Over ten samples the hysteresis was 2.8 mV (σ 0.4)
at ss_cold, cmsel 0, and 11.5 mV (σ 0.7) at ff_hot, cmsel 1 (``signoff sim signoff/wakerx.toml model --corner
ss_cold --samples 10 -j 2 --at cmsel=0 --at transistors=0``, and ``--corner ff_hot --at cmsel=1``; at ff_hot
samples 1 and 9 tripped within three decisions of the ramp's end and were read again with a ±20 mV ramp of
800 ns). A burst from an idle line must pass the rising trip, so the wake threshold sat half the hysteresis
above the comparator's mean trip.

*Cause.* The StrongARM outputs om and on drove the SR latch's NAND gates directly. The gate whose output flips
loads its input through its Miller capacitance, and it is the gate on the side that must change state, so the
latch opposes every change of decision.

*Fix.* Each output drives one inverter, which every precharge resets, and the inverters drive a NOR latch. The
inverters have a strong pull-down so that their threshold lies under the dip that the losing side takes before
regeneration (0.62 V at ss_cold): with ordinary inverters both tripped during the dip, and D glitched for about
a nanosecond. The hysteresis is now 0.43 mV mean at ss_cold and 0.09 mV at ff_hot (final cells, ten samples as
above), about the 0.4 mV between the samples that bracket a trip.

Comparator: offset while listening
----------------------------------

*Failure.* With the latch fixed, the rising trip still spread with 2.77 mV σ over the nine ss_cold samples and
2.04 mV σ over the ten ff_hot samples above (listening decks run outside the configuration on those runs'
headers and cells, with the comparator replaced and each sample's own code).

*Cause.* The input pair (12 µm² a device) and, to a lesser part, the input switches. In the same decks, four
times the pair's area gave 1.25 mV σ on the four samples that gave a figure; the others chattered near the trip
or drifted by over 0.1 mV at the end of the hold, because the larger gate kicked ENV harder. Four times the
switch width gave 2.14 mV σ. Four times the area of the regeneration devices or the precharge devices gave no
improvement, and the NMOS pair brought back 2.7 mV of hysteresis.

*Fix.* A resistively loaded pair ahead of the StrongARM (w=48 l=2, 30 µA PTAT tail, res_high_po loads w=1 l=90)
takes the kick off ENV and ENVREF and divides the latch's offset by its gain of about 7.5 at ss_cold. The
StrongARM's pair is w=12 l=0.5, which halves the kick on the preamplifier's outputs. The steps, ss_cold then
ff_hot σ of the rising trip:

=============================================================  ===========  ===========
Comparator                                                     ss_cold      ff_hot
=============================================================  ===========  ===========
NOR latch only                                                 2.77 mV      2.04 mV
Preamplifier w=48 l=1, 20 µA, loads l=55, StrongARM pair w=24  1.03 mV
The same with a StrongARM pair of w=12                         1.63 mV
30 µA, loads l=60, StrongARM pair w=24                         0.83 mV      0.83 mV
Loads l=90, StrongARM pair w=12                                0.74 mV      0.73 mV
Preamplifier pair w=48 l=2 (kept)                              0.57 mV      0.60 mV
Regeneration devices w=3 l=0.25                                0.89 mV
=============================================================  ===========  ===========

With the last row, D changed 1.2 to 2.4 ns after the edge at ss_cold, against up to 5.3 ns with the kept
sizes near the trip. With the first cut's comparator D also changed up to 5.7 ns after the edge there (same
decks), and the controller reads D a clock period after the edge, so the kept sizes were chosen for the
offset. The final cells give 0.48 mV σ at ss_cold and 0.53 mV at ff_hot (table below). The preamplifier's
gate adds about 0.3 pF to ENV and ENVREF, so the filter capacitors are now 1.17 pF, and the filter's time
constant is 63, 75 and 53 ns at tt, ss_cold and ff_hot without mismatch.

Without mismatch the comparator alone (ENV and ENVREF from the bench's ideal sources, the bias cell for its
tails) trips within 0.1 mV of zero at 0.65 V and VDD - 0.3 V at ss_cold and ff_hot, and at 0.65 V at tt. At
0.65 V and ss_cold the preamplifier's tail sits at 42 mV, and its gain falls from 7.4 (at 0.76 V, the lowest
ENV of the wake runs) to 5.3, so the latch's share of the offset grows by about 1.4 there.

With the comparator changes, the calibration holds: ``signoff sim signoff/wakerx.toml offset --corner
ss_cold,tt,ff_hot --samples 10 -j 2 --at cmsel=0,0.5,1`` gives a worst ``offset_trimmed`` of 2.90 mV (ss_cold,
cmsel 0.5, sample 4), ``code_diff`` from -1 to +1 in all 90 runs, and untrimmed offsets up to 1.90 mV. The same
run with the comparator changed and the envelope detector not yet changed stopped at tt, cmsel 1, sample 2:
its two decks disagreed by 2.181 µV at the reset state, over the 1 µV of ``measure.calibrated.SAME_SAMPLE_V``,
which is inside the solver's tolerance (as in ``crossing_offset_fs``); the other 89 runs met both rows.

Balance amplifier offset: level-shifting followers
--------------------------------------------------

*Failure.* The balance amplifier's offset (rmid - cmid while idle) was 2.17 mV σ at ss_cold, cmsel 0, with a
mean of -4.28 mV, and 1.40 mV σ at ff_hot, cmsel 1 (model runs above).

*Cause.* As the entry above found: the pair ran in strong inversion for headroom under pg, in triode at
ss_cold, so the weak-inversion load's mismatch reached its input multiplied, and at ss_cold the pair's gain was
low.

*Fix.* Two NMOS followers (w=32 l=4, body tied to the source, 2 µA from long strong-inversion sinks) shift rmid
and cmid down by one VGS, and the pair (w=40 l=4) runs in deep weak inversion on a tail of ITH/12. Its gm/I is
then that of the load. ``signoff sim signoff/wakerx.toml balance --corner tt --samples 10 -j 2 --at
cmsel=0.5`` gives 0.98 mV σ (1.8 mV before), and the same at ss_cold, cmsel 0 gives 1.1 mV σ with a mean near
zero over the nine samples that settle. ``balance_loop_phase_margin`` is 53.4 to 59.9° over the three corners
and cmsel 0, 0.5 and 1 (``signoff sim signoff/wakerx.toml balance --corner tt,ss_cold,ff_hot -j 2``), and 53 to
55.7° over the ten tt samples.

*Attempts.* With a tail of ITH/3 (one XMid unit) the bench's step read 21 to 24° of phase margin. A Miller capacitor of 6 or 12 pF (w=55, w=78) left it at 20 to 24°: an AC loop gain (outside the
configuration, loop broken at the follower's gate with an inductor and a capacitor) gave 65° at 0.36 MHz with
12 pF, but the step of ITH reaches pg through the Miller capacitor from refp, and the larger capacitor couples
more of it. A resistor of 100 or 250 kΩ in series with the loop capacitor left 24 to 27°. A pair of w=5 l=10
(moderate inversion) gave 35 to 38°, and w=10 l=10 gave 27 to 28° and did not settle at ss_cold. The followers with the first cut's pair
(w=2.5 l=20) gave 50 to 58° but 2.58 mV σ at tt. None was kept.

Squarers against the replica
----------------------------

The squarers, the replica squarer and the calibration followers are w=48 l=1 (w=24 l=0.5 before), at the same
W/L. The squarer term fell from 1.38 to 0.68 mV σ at ss_cold and from 1.71 to 0.82 mV at ff_hot. Their larger
gates lower the gain stage's gain at 25 MHz: A2 is 1.760 against 1.798 at ss_cold and 1.826 against 1.851 at
ff_hot (means of the samples below).

Threshold terms before and after
--------------------------------

From ``signoff sim signoff/wakerx.toml model --corner ss_cold --samples 10 -j 2 --at cmsel=0 --at
transistors=0`` and the same at ``--corner ff_hot --at cmsel=1``, each before the changes above and with the
final cells. Sample 7 at ss_cold gives no figure in either: its gain stage has collapsed (A2 of 0.50, O2's
common mode at 1.60 V, rmid - cmid of -97 mV), as in design review finding R31. The σ at the input is that of
each sample's term times its sensitivity, for the sine at ss_cold and the trapezoid at ff_hot.

==========================  ====================  ====================  ====================  ====================
Term (σ)                    ss_cold, before       ss_cold, after        ff_hot, before        ff_hot, after
==========================  ====================  ====================  ====================  ====================
Comparator (rising trip)    2.66 mV, 3.92 mVppd   0.48 mV, 0.70 mVppd   2.04 mV, 1.53 mVppd   0.53 mV, 0.44 mVppd
Balance amplifier           2.17 mV, 2.90 mVppd   1.05 mV, 1.49 mVppd   1.40 mV, 1.12 mVppd   1.03 mV, 0.84 mVppd
Squarers                    1.38 mV, 2.03 mVppd   0.68 mV, 1.06 mVppd   1.71 mV, 1.35 mVppd   0.82 mV, 0.67 mVppd
Threshold                   10.71 mVppd, 11.2 %   7.40 mVppd, 7.2 %     3.02 mVppd, 5.8 %     1.62 mVppd, 3.2 %
Threshold mean, range       95.6, 82.8 to 114.6   103.3, 89.2 to 113.9  52.2, 47.9 to 57.0    50.3, 48.3 to 54.3
Formula 2·ITH·R_T/(A1·A2)   5.5 %                 5.4 %                 2.8 % (8 samples)     2.4 %
==========================  ====================  ====================  ====================  ====================

The comparator's mean trip was +0.96 mV before at ss_cold and +5.40 mV at ff_hot, from its hysteresis, and is
+0.17 and +0.04 mV now. At ss_cold the path gain (the formula's 5.4 %) now sets most of the spread. The sine
threshold's mean rose by 7.7 mVppd at ss_cold: the balance amplifier's systematic -4.28 mV there had lowered it
by about 6 mVppd, and the lower A2 raised it by about 2 %, while the comparator's hysteresis had raised it by
about 1.3 mVppd. Without mismatch the model gives 101.06 mVppd for the sine at ss_cold, cmsel 0 (96.78
before, with its rising trip) and 50.01 mVppd for the trapezoid at ff_hot, cmsel 1 (53.36 before), so the
spread over corners is wider and the threshold has to be centred again.

Wake rows with the final cells
------------------------------

``signoff sim signoff/wakerx.toml wake --corner ss_cold --samples 10 -j 2 --at cmsel=0 --at vppd=0.1 --at shape=1
--at shift=0 --at ripple=0 --at cmstep=0`` (``wake_sine_mismatch``) wakes after 270 ns without mismatch (200 ns
in the CI run of f736c94), and samples 3, 4, 7 and 8 do not wake within 450 ns (samples 3 and 4 before); the
others wake after 190 to 390 ns. Sample 7 is the one whose gain stage has collapsed. The model puts samples
3, 4 and 8 at 107 to 114 mVppd and the four that wake slowest (1, 2, 6 and 9) at 102 to 105 mVppd, and at
ss_cold it reads about 2 % above the transistors. These misses come from the threshold's centre and its
path-gain spread at ss_cold, not from the detector's mismatch.

``signoff sim signoff/wakerx.toml wake --corner ff_hot --samples 10 -j 2 --at cmsel=1 --at vppd=0.04 --at shape=0
--at shift=0 --at ripple=0 --at cmstep=0`` wakes on no sample, and the listening current there is 490 to 525 µA.
At tt, cmsel 0.5, 100 mVppd (``--corner tt --at cmsel=0.5 --at vppd=0.1``, same settings otherwise) the part
wakes after 100 ns and its ten samples after 100 to 110 ns; the listening current is 393 µA without mismatch
(362 µA in the CI run of f736c94), the comparator's preamplifier taking 30 µA of it.

Threshold spread
================

Threshold spread over corners and common mode
---------------------------------------------

*Failure.* Without mismatch the transistor threshold ran from 49.01 mVppd (ff_hot, cmsel 1) to 68.08 mVppd
(ss_cold, cmsel 0) for the trapezoid and from 67.70 to 93.33 mVppd for the sine, 1.39:1 and 1.38:1 of the 2.5:1
that the 40 and 100 mVppd limits allow for shape, corner, common mode and mismatch together (``signoff sim
signoff/wakerx.toml model --corner tt,ss_cold,ff_hot --samples 0 --at cmsel=0,0.25,0.5,0.65,1 -j 2``, extracted
preamplifier). The thresholds are in the table at the end of this entry.

*Cause.* With a fixed ITH the replica voltage ITH·R_T follows the resistor corner, so the path gain A1·A2 must
follow it too. The two extremes of the trapezoid split as follows. Vd, A1, A2 and k come from the same runs, the
resistances, currents and gm from operating points of a deck made from their headers (schematic preamplifier).

.. list-table::
   :header-rows: 1

   * - Term
     - ss_cold, cmsel 0
     - ff_hot, cmsel 1
     - Share of the ratio
   * - Vd = ITH·R_T (mV)
     - 189.3
     - 154.3
     - 1.227
   * - A1 at 25 MHz
     - 3.683
     - 3.900
     - 1.059
   * - A2 at 25 MHz
     - 1.778
     - 1.853
     - 1.042
   * - k, trapezoid
     - 1.170
     - 1.137
     - 1.029

R1, R_T and RL all change by 1.24 to 1.25 from ff_hot to ss_cold (8.21 against 6.57 kΩ for R1), so A1 stood
still only because gm1 fell by the same factor. The shared current was two PBC units of flat current and three
PBP units of PTAT current (1.57, 1.96 and 2.74 µA a unit at ss_cold, tt and ff_hot). The P tail carried 53.1 µA
at ss_cold and 83.1 µA at ff_hot, the N tail 43.7 and 65.3 µA, and gm/I fell only to 0.84 (P) and 0.79 (N) of
its ss_cold value at ff_hot, because neither pair is deep in weak inversion. gm1 was then 494 µS (P half, cmsel
0) at ss_cold and 638 µS (N half, cmsel 1) at ff_hot. A2 followed its PTAT tails (35.8 against 67.5 µA). Within
one corner, A1 moved by 8 to 12 % from the P half to the N half at cmsel 1, where the N pair's source sits high
and its gm/I rises.

*Fix.* The shared current is four PBC units and one PBP unit (XMs1, XMs2), with the folding copies XMg1/2 at
20 units and XMh1/2 at 5, and the layout table follows. gm1 is now 528 and 587 µS (P half) and 560 and 525 µS (N
half, mid-rail) at ss_cold and ff_hot, so A1 follows R1. The P half still gains with temperature and the N half
loses, and no ratio of the shared current serves both.

The gain stage tails are 38 NBP and 15 NBC units a side (41 µA at ss_cold against 36 µA), which puts 2·I·RL at
0.51 to 0.53 V at ss_cold and the sine threshold at O2 at 57 to 60 % of it. With the pair's body at VSS that
current left the tails with 0.095 V across them at ss_cold and cmsel 1, where O1 sits at 0.77 V. A2 rose by 4 %
from cmsel 0 to 1 there, and the transistor threshold run failed its settling check (12.461 mV then 12.357 mV a
burst period later at 58.2 mVppd). The pair's body is now tied to its source, which gives the tails 0.11 to 0.16
V at ss_cold and raises A2 to 2.03 to 2.11.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Trapezoid, transistors (mVppd), extracted
     - 49.01 to 68.08 (1.389)
     - 45.81 to 54.11 (1.181)
   * - Sine, transistors (mVppd), extracted
     - 67.70 to 93.33 (1.379)
     - 64.81 to 74.65 (1.152)
   * - Trapezoid, transistors (mVppd), schematic
     - 46.98 to 63.42 (1.350)
     - 43.83 to 51.33 (1.171)
   * - Sine, transistors (mVppd), schematic
     - 66.00 to 88.94 (1.348)
     - 63.28 to 72.70 (1.149)

The lowest trapezoid threshold is now at ss_cold, cmsel 1 and the highest sine threshold at ff_hot, cmsel 0.5,
0.3 % above ss_cold, cmsel 0. The rest of the spread is the P half against the N half at ss_cold (A1 3.95
against 4.47 at cmsel 0 and 1), which the shared current cannot move.

The thresholds at ITH = 6.8 µA are below, in mVppd, transistors with the model in parentheses, from the command
above before and after the change. The preamplifier is extracted in both, from the layout of each.

=========  =====  =================  =================  =================  =================
Corner     cmsel  Trapezoid before   Sine before        Trapezoid after    Sine after
=========  =====  =================  =================  =================  =================
tt         0      61.11 (60.44)      83.50 (83.28)      52.72 (52.24)      72.30 (72.08)
tt         0.25   57.67 (57.43)      79.70 (79.94)      49.81 (49.60)      69.10 (69.14)
tt         0.5    58.28 (57.81)      81.93 (81.11)      50.19 (49.81)      70.59 (69.94)
tt         0.65   57.51 (57.04)      80.86 (80.03)      49.53 (49.15)      69.67 (69.01)
tt         1      54.64 (54.19)      76.65 (75.96)      47.07 (46.70)      66.10 (65.51)
ss_cold    0      68.08 (67.61)      93.33 (94.16)      54.11 (53.67)      74.42 (74.54)
ss_cold    0.25   66.07 (65.95)      91.47 (92.54)      52.63 (52.37)      73.02 (73.26)
ss_cold    0.5    62.99 (62.78)      88.48 (88.72)      49.28 (49.00)      68.94 (68.88)
ss_cold    0.65   61.60 (61.46)      87.27 (87.22)      48.16 (47.97)      67.91 (67.73)
ss_cold    1      58.55 (58.67)      83.07 (83.44)      45.81 (45.86)      64.81 (64.91)
ff_hot     0      52.71 (51.76)      70.89 (70.05)      52.73 (51.92)      71.17 (70.52)
ff_hot     0.25   52.49 (52.11)      72.32 (72.06)      53.23 (52.83)      73.68 (73.39)
ff_hot     0.5    52.97 (52.50)      73.36 (72.63)      53.67 (53.19)      74.65 (73.92)
ff_hot     0.65   51.90 (51.44)      71.80 (71.16)      52.51 (52.04)      72.96 (72.31)
ff_hot     1      49.01 (48.56)      67.70 (67.10)      49.43 (48.97)      68.55 (67.95)
=========  =====  =================  =================  =================  =================

The other rows on the changed blocks, extracted preamplifier and no mismatch unless a sample count is given:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure after
     - Command
   * - ``gm_flatness``
     - 5.99, 5.85, 8.05 % (tt, ss_cold, ff_hot)
     - ``signoff sim signoff/wakerx.toml gm --corner tt,ss_cold,ff_hot -j 2``
   * - CMFB and FDP margins, step settling and peak
     - 59.1° and 81.0° at least, 13.5 ns, 5.0 mV
     - ``signoff sim signoff/wakerx.toml stability --corner tt,ss_cold,ff_hot -j 2``
   * - Balance loop margin
     - 50.1° at least
     - ``signoff sim signoff/wakerx.toml balance --corner tt,ss_cold,ff_hot -j 2``
   * - Start-up settling
     - 1157 ns (ss_cold)
     - ``signoff sim signoff/wakerx.toml startup --corner tt,ss_cold,ff_hot --samples 0 -j 2``
   * - Listening current, tt, cmsel 0.5
     - 369 µA, WAKE at 90.3 ns
     - ``signoff sim signoff/wakerx.toml wake --corner tt --samples 0 --at cmsel=0.5 --at vppd=0.1 -j 2``
   * - 100 mVppd, ss_cold, cmsel 0
     - WAKE at 100.4 ns (trapezoid), 140.4 ns (sine)
     - the same with ``--corner ss_cold --at cmsel=0 --at shape=0,1``
   * - 40 mVppd, cmsel 1
     - no wake at ff_hot and ss_cold, trapezoid and sine
     - the same with ``--corner ff_hot,ss_cold --at cmsel=1 --at vppd=0.04``
   * - ``offset_trimmed``
     - 2.85 mV (ss_cold, cmsel 0.5, sample 1)
     - ``signoff sim signoff/wakerx.toml offset --corner tt,ss_cold,ff_hot --samples 3 --at cmsel=0,0.5,1 -j 2``
   * - ``psrr_10mhz``
     - 39.43 dB (ff_hot, sample 6), 48.51 dB at ss_cold
     - ``signoff sim signoff/wakerx.toml psrr --corner ff_hot,ss_cold --samples 10 --at cmsel=0 -j 2``
   * - ``cmstep_nowake``
     - wakes at cmsel 0.25 at every corner and at ss_cold, cmsel 1, the four runs that woke before; the three of
       them at ss_cold and ff_hot still wake with ITH = 7.28 µA
     - ``signoff sim signoff/wakerx.toml wake --corner tt,ss_cold,ff_hot --samples 0 --at vppd=0 --at cmstep=0.2
       --at ripple=0 --at shift=0 --at shape=0 --at cmsel=0,0.25,0.5,0.65,1 -j 2``

Two figures of that table fail their rows: ``psrr_10mhz`` at ff_hot, cmsel 0, sample 6, and
``calibration_code_error`` of 2 codes (code 17 against 15) at ss_cold, cmsel 0.5, sample 1 of the offset run. The
new layout numbers its devices differently, so every sample draws new mismatch. Both samples were rerun with the
old shares and the old gain stage in the same extracted netlist, outside the tool with its start-up settings:
they gave 39.15 dB and 2 codes. The reverse check, run the same way on the old layout's ten PSRR samples and nine
offset samples at ss_cold with the new shares and gain stage, gave 44.54 to 59.11 dB against 44.44 to
57.79 dB and the same code errors. With the schematic, where the samples keep their draws, the new shares raise the PSRR of nine of the ten
samples at ff_hot by 1.8 to 4.4 dB (``signoff sim signoff/wakerx.toml psrr --schematic --corner ff_hot
--samples 10 --at cmsel=0 -j 2``). Over 30 samples at ff_hot, cmsel 0 (the default draw and ``--seed 2`` and
``--seed 3``) the worst PSRR is 39.43 dB with the new layout and 44.44 dB with the old one. Both rows were
met once the P tail was made long (entry "Preamplifier P tail: supply rejection and path gain under mismatch"): the
CI run of commit 5dbd446 gave ``psrr_10mhz`` 48.0 dB at worst and code errors of -1 to 1 over its 90 samples.

*Attempts not kept.* The P share raised by 4 % (XMk3, XMbb1/2 at w=2.68), with the gain stage's tails above and
the pair's body at VSS, gave the model a trapezoid spread of 1.166 on the schematic, no better, because both
extremes were on the N half (``signoff sim signoff/wakerx.toml model --schematic --corner tt,ss_cold,ff_hot
--samples 0 --at cmsel=0,0.25,0.5,0.65,1 --at transistors=0 -j 2``). It also put the P half's A1 10 % over the
mid-rail figure at ff_hot, against the 10 % stretch of ``gm_flatness``. A pair
of w=120 in the gain stage gave the tails 25 mV more at ss_cold but lowered A1 at 25 MHz by 5 % with its gate
load. A deck in which the flat folding copies were five devices of w=16 in place of twenty units of w=4 gave
less current than the units of XMs1 copy, and at ss_cold the common-mode loop ran out of range and O1
fell to 0.13 V. The copies must stay in the units of the devices they copy.

Threshold reference current
---------------------------

ITH = 7.28 µA puts the lowest trapezoid threshold and the highest sine threshold at 49.54 and 80.64 mVppd, whose
geometric mean is 63.2 mVppd, equally far inside 40 and 100 mVppd (1.238 and 1.240). The figures come from the
model bench on copies of its decks with ``.param ith`` changed, because the bench's decks set ITH themselves and
``--at ith`` does not reach them. Both edges are listed below at 6.8 and 7.28 µA, transistors, extracted.

=========  =====  ======  ============  ============  ==============
Corner     cmsel  Shape   6.8 µA        7.28 µA       Slope (mV/µA)
=========  =====  ======  ============  ============  ==============
ss_cold    1      trap.   45.81         49.54         7.8
ff_hot     1      trap.   49.43         53.15         7.8
ss_cold    0      sine    74.42         80.64         13.0
ff_hot     0.5    sine    74.65         80.62         12.4
=========  =====  ======  ============  ============  ==============

The thresholds grow slightly faster than ITH (exponent 1.15 to 1.18), because the squarers leave their
square-law range. Without mismatch ITH may fall by 17 % or rise by 20 % before an edge leaves the window. A
mismatch margin of m (3σ of the threshold, as a fraction) leaves ±((1.24/(1 + m))^0.86 - 1) for ITH: ±11 % at
m = 10 %, ±7 % at m = 15 % and ±3 % at m = 20 %. At 7.28 µA the wake bench wakes on a 100 mVppd sine at 140.4 ns
(ss_cold, cmsel 0) and 120.3 ns (ff_hot, cmsel 0.5) and does not wake on 40 mVppd (ss_cold, cmsel 1), without
mismatch (``signoff sim signoff/wakerx.toml wake --samples 0 -j 2 --at ripple=0 --at cmstep=0 --at shift=0 --at
ith=7.28e-6`` with the corner, cmsel, vppd and shape of each case). The sine threshold at O2 then reaches 61 to
63 % of the gain stage's full scale at ss_cold.

7.28 µA was not kept. The long P tail (entry "Preamplifier P tail: supply rejection and path gain under
mismatch") then lowered the path's gain mismatch and moved the thresholds, and with it the current that centres
the lowest trapezoid threshold at mean - 3σ and the highest sine threshold at mean + 3σ is 6.78 µA (datasheet,
"Setting ITH and IBIAS", from the model bench at commits b49206d and 9c0137b). ITH stays at 6.8 µA.

At tt, cmsel 1, outside CI, ``make low-threshold-tt`` at commit 61dc2c2 (preamplifier and trim DAC extracted,
ten mismatch samples) gave a lowest trapezoid threshold of 46.67 mVppd (sample 5), a mean of 49.47 and σ of 1.61
mVppd, so mean - 3σ is 44.63 mVppd, and no wake on 40 mVppd in any of ten samples. The CI rows at ff_hot, cmsel 1
give a lowest trapezoid threshold of 48.63 mVppd (sample 5) and a mean - 3σ of 45.93 mVppd, and no wake (CI run of
commit 61dc2c2).

CI's CPU time on the CI's own machine
-------------------------------------

*Failure.* The CI run of commit 91010cf on the CI's own machine printed 150.3 core-minutes, at the limit of 150,
while the same commit's CI run here (``bash .ci/run`` on a clean clone with an empty HOME, 8 cores) printed 121.9
core-minutes. The CI's machine is therefore about 1.23 times slower per run than this one, and the limit holds only
where the CPU time printed here is below about 120 core-minutes.

*Cause.* Each CI run printed its own time, but the benches had been timed only here. The wake, offset, PSRR and
model benches took the most time (``doc/benches.rst``, "CPU time").

*Fix.* Commit 2e21a69 runs the PSRR curves only for the plots, and commit 9c0137b releases RSTN at 50 ns in the
wake bench, ramps the model's listening run over ±6 mV and sweeps the model's common mode at five points
(``doc/benches.rst`` gives the evidence that the figures hold). The CI run of commit 5dbd446 here printed 113.9
core-minutes, about 140 on the CI's machine at the ratio above. The trapezoid threshold's mismatch rows and the
40 mVppd mismatch row at tt, cmsel 1, which lie within 5 % of those at ff_hot, would have added about 10
core-minutes here, so they are not CI rows: ``make low-threshold-tt`` runs them, and its result is recorded in
the entry "Threshold reference current".
