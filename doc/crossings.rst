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
schematic, without mismatch. The gm, margin, step, start-up and balance columns come from commit f6c9fa2, with
the start-up aids of the preamplifier and the envelope detector, from the commands below with the seven corners C
in one run, ``-j 4``; the gm column from ``signoff sim benches/crossings.toml gm --corner C -j 4``, whose gm bench
takes the deviation against A1 measured at VDD/2. The wake and offset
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
     - 6.47
     - 54.9, 88.9
     - 469.1, 7.3
     - 719, 0, 0, 140.4
     - 1431, 0, 0, 120.4
     - 90.4, 0
     - 0.95, 0
     - 54.6
   * - ff_cold_high
     - 4.65
     - 51.7, 88.4
     - 219.9, 7.4
     - 869, 0, 0, 120.4
     - 1643, 0, 0, 120.4
     - 100.3, 0
     - 0.76, 0
     - 52.6
   * - ff_hot_low
     - 5.38
     - 55.2, 88.8
     - 479.3, 7.1
     - 722, 0, 0, 140.4
     - 1396, 0, 0, 130.4
     - 100.3, 0
     - 0.94, 0
     - 53.3
   * - sf
     - 5.37
     - 51.2, 88.6
     - 500 or more, 7.5
     - 873, 0, 0, 120.4
     - 1633, 0, 0, 120.4
     - 100.4, 0
     - 0.83, 0
     - 52.7
   * - fs
     - 3.45
     - 50.7, 88.6
     - 323.5, 7.6
     - 854, 0, 0, 120.4
     - 1485, 0, 0, 120.4
     - 100.4, 0
     - 0.80, 0
     - 54.4
   * - ss_passives_low
     - 10.91
     - 58.9, 88.9
     - 14.7, 4.8
     - 801, 0, 0, 100.4
     - 1599, 0, 0, 100.4
     - 70.3, 0
     - 0.81, 0
     - 55.3
   * - ff_passives_high
     - 6.06
     - 51.1, 88.7
     - 204.9, 7.9
     - 755, 0, 0, 180.4
     - 1769, 0, 0, 160.4
     - 140.4, 0
     - 0.95, 0
     - 52.4

Every figure meets its row's limit but the step settling. The gm deviation at ss_passives_low, 10.91 % at
0.55 V, also misses the 10 % stretch goal, which holds at the three sign-off corners. Since commit 1a42ae1 the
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
