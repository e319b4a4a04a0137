Crossing corners
================

The sign-off corners are tt, ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V,
100 C, resistors and capacitors low). Each block's shortest bench was also run once, outside CI, at the
crossing corners defined in ``benches/crossings.toml``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_hot_low
     - ss
     - 1.62
     - 100
     - typical
   * - ff_cold_high
     - ff
     - 1.98
     - 0
     - typical
   * - ff_hot_low
     - ff
     - 1.62
     - 100
     - typical
   * - sf
     - sf
     - 1.80
     - 27
     - typical
   * - fs
     - fs
     - 1.80
     - 27
     - typical
   * - ss_passives_low
     - ss
     - 1.62
     - 0
     - low
   * - ff_passives_high
     - ff
     - 1.98
     - 100
     - high

The runs used the drawn preamplifier and trim DAC extracted (``make all`` first) and every other block from its
schematic, without mismatch. The gm column comes from commit 9fae87f, from ``signoff sim benches/crossings.toml
gm --corner C -j 1`` with the seven corners C in one run, whose gm bench takes the deviation against A1 measured
at VDD/2. The margin, step, start-up and balance columns come from commit f6c9fa2, with the first start-up aids of
the preamplifier and the envelope detector but before the faster hand-over of the section below, from the
commands below with the seven corners C in one run, ``-j 4``, and the step column from the settling measure of
that commit, which read an O1 still collapsed at the end of the step as settled. The wake and offset
columns are from commit 3a589cb, before the N tail's current limit, each made by the command in its heading with
``--corner C -j 1`` added for the corner C of the row:

- stability: ``signoff sim benches/crossings.toml stability``
- start-up: ``signoff sim benches/crossings.toml startup --samples 0`` (the idle line at mid-rail) and the same
  with ``--at cmsel=0.25`` (inside the hand-over band); each run sends a 100 mVppd sine burst 0.7 µs after the
  reset release
- wake: ``signoff sim benches/crossings.toml wake --samples 0 --at cmsel=0.5 --at vppd=0.1 --at shape=0 --at
  shift=0 --at ripple=0 --at cmstep=0``, and the same with ``--at vppd=0.04`` for no-wake
- offset: ``signoff sim benches/crossings.toml offset --samples 0 --at cmsel=0``, run again at commit 9c0137b
  for every corner (the trimmed-offset column)
- balance: ``signoff sim benches/crossings.toml balance --at cmsel=0.5``

.. list-table::
   :header-rows: 1

   * - Corner
     - gm deviation (%)
     - CMFB and FDP margin (°)
     - Step settling (ns), peak (mV)
     - After power-up at cmsel 0.5: bias settled (ns), code change, idle WAKE assertions, burst WAKE (ns)
     - The same at cmsel 0.25
     - WAKE at 100 mVppd (ns), wakes at 40 mVppd
     - Trimmed offset (mV), code error
     - Balance loop margin (°)
   * - ss_hot_low
     - 6.34
     - 54.9, 88.9
     - 469.1, 7.3
     - 719, 0, 0, 140.4
     - 1431, 0, 0, 120.4
     - 90.4, 0
     - 0.95, 0
     - 54.6
   * - ff_cold_high
     - 4.45
     - 51.7, 88.4
     - 219.9, 7.4
     - 869, 0, 0, 120.4
     - 1643, 0, 0, 120.4
     - 100.3, 0
     - 0.76, 0
     - 52.6
   * - ff_hot_low
     - 4.10
     - 55.2, 88.8
     - 479.3, 7.1
     - 722, 0, 0, 140.4
     - 1396, 0, 0, 130.4
     - 100.3, 0
     - 0.94, 0
     - 53.3
   * - sf
     - 5.49
     - 51.2, 88.6
     - 500 or more, 7.5
     - 873, 0, 0, 120.4
     - 1633, 0, 0, 120.4
     - 100.4, 0
     - 0.83, 0
     - 52.7
   * - fs
     - 3.41
     - 50.7, 88.6
     - 323.5, 7.6
     - 854, 0, 0, 120.4
     - 1485, 0, 0, 120.4
     - 100.4, 0
     - 0.80, 0
     - 54.4
   * - ss_passives_low
     - 10.39
     - 58.9, 88.9
     - 14.7, 4.8
     - 801, 0, 0, 100.4
     - 1599, 0, 0, 100.4
     - 70.3, 0
     - 0.81, 0
     - 55.3
   * - ff_passives_high
     - 5.00
     - 51.1, 88.7
     - 204.9, 7.9
     - 755, 0, 0, 180.4
     - 1769, 0, 0, 160.4
     - 140.4, 0
     - 0.95, 0
     - 52.4

Every figure meets its row's limit but the step settling. The gm deviation at ss_passives_low, 10.39 %, also
misses the 10 % stretch goal, which holds at the three sign-off corners. Since commit 1a42ae1 the
settling counts O1's common mode as well as its differential output (design notes, "O1 common mode on a line
common-mode step inside the hand-over band"), and after the 0.6 V step O1's common mode takes longer than 200 ns to return at every crossing
corner but ss_passives_low, as it does at tt in the sign-off run; at sf it has not returned within 500 ns. CAL_FAIL
stayed low in every start-up run, WAKE stayed low on the idle line after every power-up, the burst after
CAL_DONE woke the receiver in every start-up run, and the threshold reference's balance error at CAL_DONE lay
within 0.8 mV of its settled value at mid-rail and within 3.7 mV at cmsel 0.25 at every crossing corner. At
cmsel 0.25 the bias lines settle 1.40 to 1.77 µs after the ramp, later than at mid-rail, because the start-up
of the signal path couples into them.

The offset column comes from commit 9c0137b, with the bench's same-sample limit at 20 µV. At commit 3a589cb the
bench gave no figure at fs, because its two runs of the same part disagreed there by 2.2 µV at the reset state,
above the limit of 1 µV that it then had.

Power-up at the supply and temperature crossings
------------------------------------------------

``make startup-crossings`` runs the start-up bench without mismatch at the twelve crossings of 1.62 and 1.98 V
with 0 and 100 C at tt, ss and ff (resistors and capacitors typical, corners ``tt_cold_low`` to ``ff_hot_high`` in
``benches/crossings.toml``), with the line idle at cmsel 0, 0.1, 0.2, 0.25, 0.3, 0.35, 0.4, 0.65 and 1; the
table comes from its 60 runs at cmsel 0.2 to 0.4 and the paragraph after it also from its 48 runs at cmsel 0,
0.1, 0.65 and 1, made as two runs of its ``signoff sim`` command with those ``--at cmsel`` lists. Each run
ramps VDD in 1 µs, releases RSTN 2 µs after the ramp and sends a 100 mVppd burst 0.7 µs after the release. The
table gives the time from the end of the preamplifier's hand-over (both shares within 5 % of the shared tail
current of their values at the burst start) to the datasheet's earliest reset release, 2 µs after VDD reaches
1.62 V, in ns, first on the circuits of commit af60218 and then on those of commit 9fae87f. The row
``crossing_startup_handover`` asks for 500 ns. A margin of 1818 ns at 1.98 V or 1999 ns at 1.62 V means that the
shares never left their band, which happens above the band, and "moving" that they were still moving at the
burst start.

.. list-table::
   :header-rows: 1

   * - Corner
     - cmsel 0.2
     - cmsel 0.25
     - cmsel 0.3
     - cmsel 0.35
     - cmsel 0.4
   * - tt_cold_low
     - 572, 1480
     - 553, 1483
     - 472, 1430
     - 91, 1464
     - 1999, 690
   * - tt_cold_high
     - 496, 1380
     - 396, 1279
     - -754, 1080
     - 1818, 1818
     - 1818, 1818
   * - tt_hot_low
     - 873, 1745
     - 823, 1584
     - 385, 1517
     - moving, 1070
     - 1999, 552
   * - tt_hot_high
     - 738, 1424
     - 84, 1384
     - 1818, 1460
     - 1818, 1818
     - 1818, 1818
   * - ss_cold_low
     - 526, 1450
     - 523, 1465
     - 454, 1474
     - 235, 1356
     - 1999, 450
   * - ss_cold_high
     - 465, 1357
     - 388, 1274
     - -525, 1403
     - 1818, 1818
     - 1818, 1818
   * - ss_hot_low
     - 855, 1729
     - 816, 1623
     - 504, 1493
     - -457, 1151
     - 1999, 1084
   * - ss_hot_high
     - 731, 1479
     - 226, 1319
     - 1465, 1480
     - 1818, 1818
     - 1818, 1818
   * - ff_cold_low
     - 610, 1504
     - 586, 1485
     - 489, 1418
     - -342, 1537
     - 1999, 144
   * - ff_cold_high
     - 525, 1390
     - 412, 1281
     - -541, 898
     - 1818, 1818
     - 1818, 1818
   * - ff_hot_low
     - 893, 1743
     - 821, 1570
     - 244, 1596
     - 794, 1614
     - 1999, 1999
   * - ff_hot_high
     - 737, 1407
     - -82, 1500
     - 1818, 1445
     - 1818, 1818
     - 1818, 1818

On the circuits of commit 9fae87f every run of the 108 kept the power-up code equal to the settled one, woke for
the burst in 100.4 to 160.4 ns and kept WAKE low on the idle line, and the bias lines settled 257 to 1821 ns
after the ramp. At cmsel 0, 0.1, 0.65 and 1 the hand-over ended at least 1363 ns before the earliest release. The hand-over ended before the earliest release in every run, but less than 500 ns before it at
ff, 1.62 V, 0 C (144 ns) and ss, 1.62 V, 0 C (450 ns), both at cmsel 0.4. There the share handed over is about
0.3 µA, just over the 5 % band: kk creeps up through the whole reset, the P tail aid trips only about 1.8 µs
after the ramp at ff, when XMk3's current passes its floor, and its overshoot is the last time a share leaves the
band (design notes, "Power-up at the supply and temperature crossings"). On the circuits of commit
af60218 the bench showed no power-up code more than one from the settled one and no WAKE on the idle line either;
there the hand-over ended after the release in 6 runs, a bias line was still moving at the release in three,
and at ss, 1.98 V, 0 C, cmsel 0.3 the threshold reference was 21.2 mV from its balance when the burst came.
