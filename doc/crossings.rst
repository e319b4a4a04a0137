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
schematic, without mismatch. The margin and step columns come from the preamplifier with the N tail's current
limit, drawn at commit 1a42ae1, from ``signoff sim benches/crossings.toml gm stability --corner C -j 2`` with the
seven corners C in one run. The gm column comes from ``signoff sim benches/crossings.toml gm --corner C -j 4``
with the seven corners in one run at commit 8b8e8be, on the same circuits, whose gm bench takes the deviation
against A1 measured at VDD/2. The start-up and balance columns come from commit 3b261be, with the envelope
detector's start-up aid, from the commands below with the seven corners in one run. The other columns are from
commit 3a589cb, before the limit, each made by the command in its heading with ``--corner C -j 1`` added for the
corner C of the row:

- stability: ``signoff sim benches/crossings.toml stability``
- start-up: ``signoff sim benches/crossings.toml startup --samples 0``, run with ``-j 7``
- wake: ``signoff sim benches/crossings.toml wake --samples 0 --at cmsel=0.5 --at vppd=0.1 --at shape=0 --at
  shift=0 --at ripple=0 --at cmstep=0``, and the same with ``--at vppd=0.04`` for no-wake
- offset: ``signoff sim benches/crossings.toml offset --samples 0 --at cmsel=0``, run again at commit 9c0137b
  for every corner (the trimmed-offset column)
- balance: ``signoff sim benches/crossings.toml balance --at cmsel=0.5``, run with ``-j 7``

.. list-table::
   :header-rows: 1

   * - Corner
     - gm deviation (%)
     - CMFB and FDP margin (°)
     - Step settling (ns), peak (mV)
     - Bias settled (ns), code change, WAKE assertions after power-up
     - WAKE at 100 mVppd (ns), wakes at 40 mVppd
     - Trimmed offset (mV), code error
     - Balance loop margin (°)
   * - ss_hot_low
     - 6.54
     - 56.8, 88.9
     - 471.1, 7.5
     - 700, 0, 0
     - 90.4, 0
     - 0.95, 0
     - 54.7
   * - ff_cold_high
     - 4.57
     - 52.4, 88.2
     - 218.3, 7.6
     - 883, 0, 0
     - 100.3, 0
     - 0.76, 0
     - 52.6
   * - ff_hot_low
     - 5.44
     - 56.6, 88.6
     - 476.9, 7.3
     - 739, 0, 0
     - 100.3, 0
     - 0.94, 0
     - 53.3
   * - sf
     - 5.29
     - 52.1, 88.5
     - 500 or more, 7.6
     - 892, 0, 0
     - 100.4, 0
     - 0.83, 0
     - 52.7
   * - fs
     - 3.45
     - 51.9, 88.5
     - 320.3, 7.7
     - 866, 0, 0
     - 100.4, 0
     - 0.80, 0
     - 54.4
   * - ss_passives_low
     - 10.87
     - 61.5, 88.7
     - 25.3, 5.0
     - 789, 0, 0
     - 70.3, 0
     - 0.81, 0
     - 55.3
   * - ff_passives_high
     - 6.14
     - 51.8, 88.5
     - 202.9, 8.1
     - 768, 0, 0
     - 140.4, 0
     - 0.95, 0
     - 52.5

Every figure meets its row's limit but the step settling. The gm deviation at ss_passives_low, 10.87 % at
0.55 V, also misses the 10 % stretch goal, which holds at the three sign-off corners. Since commit 1a42ae1 the
settling counts O1's common mode as well as its differential output (design notes, "O1 common mode on a line
common-mode step inside the hand-over band"), and after the 0.6 V step O1's common mode takes longer than 200 ns to return at every crossing
corner but ss_passives_low, as it does at tt in the sign-off run; at sf it has not returned within 500 ns. CAL_FAIL
stayed low in every start-up run, WAKE stayed low on the idle line after every power-up, and the threshold
reference's balance error at CAL_DONE lay within 1.0 mV of its settled value at every crossing corner.

The offset column comes from commit 9c0137b, with the bench's same-sample limit at 20 µV. At commit 3a589cb the
bench gave no figure at fs, because its two runs of the same part disagreed there by 2.2 µV at the reset state,
above the limit of 1 µV that it then had.
