=================
Duiret crossings
=================

1. Points and method
====================

The locked corners pair slow devices with cold and fast devices with hot.
Three crossings of the specification's ranges were run once, outside CI, on
the tree of commit 86ecde6 with the cell and critical path extracted:

* ss_hot: ss devices at 1.08 V and 125 C (ss_cold moved by temp=125)
* ff_cold: ff devices at 1.32 V and -40 C (ff_hot moved by temp=-40)
* ff_low: ff devices at 1.08 V and 125 C (ff_hot moved by vdd=1.08)

Each point ran the shortest bench of every block without mismatch, with
``signoff sim signoff/duiret.toml qcrit leakage write access bitline address
--corner C --at SETTING --samples 0``, which ``make crossings`` repeats for
the three points. At ff_low the vdd setting also replaces the 0.8 V of the
retention row and the 0.9 V of the address stretch row, so those two
figures there are taken at 1.08 V.

These three points were run before the wire capacitances followed the
corner's wire param, so they carry typical wiring. Section 4 sets devices
against wiring, and section 5 gives the timing benches again on the path
as it now stands.

2. Results
==========

The table gives each figure at the three points. The hold leakage row was
run again on the leakage bench of commit f3f4188, which counts each bit's
cell and access devices and no precharge, by ``signoff sim
signoff/duiret.toml leakage --corner C --at SETTING --samples 0``. The other
rows are those of commit 86ecde6.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot
     - ff_cold
     - ff_low
   * - Qcrit ratio, hold at 1.08 V
     - at least 1.6
     - 1.848
     - 1.854
     - 1.873
   * - Qcrit ratio, retention at 0.8 V
     - at least 1.3
     - 1.786
     - 1.805
     - 1.873 (at 1.08 V)
   * - Write time ratio
     - at most 1.3
     - 1.222
     - 1.232
     - 1.244
   * - Clock to valid data
     - at most 5 ns
     - 2.031 ns
     - 0.848 ns
     - 1.339 ns
   * - Bitline split at the tail threshold
     - at least 100 mV
     - 421.1 mV
     - 586.6 mV
     - 511.0 mV
   * - Hold leakage ratio at 0.8 V
     - at most 1.8 (judged at ff_hot)
     - 2.069
     - 2.140
     - 1.536
   * - Address bench, bits correct of 80
     - 80
     - 80
     - 80
     - 80

3. Findings
===========

Every figure meets its limit at the three points except the hold leakage
ratio at ss_hot (2.069) and ff_cold (2.140), against 1.8. The specification
judges that ratio at the fast corner and 125 C, where the absolute leakage
is highest. At 0.8 V a hardened bit leaks 174 pA at ss_hot and 11.0 pA at
ff_cold, against 8150 pA at ff_hot, and a plain bit 84 pA and 5.2 pA,
against 5304 pA. From ff_hot the hardened bit's current falls 47 times to
ss_hot and 738 times to ff_cold, and the plain bit's 63 and 1028 times, so
the ratio rises while both currents fall. The cell was not changed for
these points, and both are listed in ``signoff/pending`` under
crossing_leakage_ss_hot and crossing_leakage_ff_cold.

4. Passives against transistors
===============================

The corners pair slow wiring (wire = 1.15) with slow devices and fast wiring
(0.85) with fast devices. Two further points set them against each other,
on the tree of commit 5d40bff with the critical path extracted and its
corner wiring, one run of each timing bench without mismatch, by
``make crossings``:

* ff_cold_wire_slow: ff devices at 1.32 V and -40 C with wire = 1.15
* ss_hot_wire_fast: ss devices at 1.08 V and 125 C with wire = 0.85

The table gives each figure at the two points.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_cold_wire_slow
     - ss_hot_wire_fast
   * - Write time ratio
     - at most 1.3
     - 1.227
     - 1.228
   * - Clock to valid data
     - at most 5 ns
     - 0.856 ns
     - 2.037 ns
   * - Bitline split at the tail threshold
     - at least 100 mV
     - 465.1 mV
     - 478.3 mV
   * - Largest array or column device voltage
     - reported
     - 1.445 V
     - 1.262 V

Every figure meets its limit at both points. The sense enable comes from an
inverter chain, so it does not track the wiring, but the split stays above
460 mV at both points. The least split over the corners is at ss_cold, where
slow devices meet slow wiring, so no replica timing was added.

5. Timing benches on the present path
=====================================

The write, access and bitline benches were run again at all five points on
the circuit of commit e2d1191, with every capacitor of the
critical path on the corner's wiring, the bitline and access benches
reading 0x0000 and 0xffff, and the sense delay two stages longer. The
address bench, which simulates the schematic macro and so the new sense
delay, was run again at the three crossings of section 1. Each is one run
without mismatch, by ``signoff sim signoff/duiret.toml write access bitline
address --corner C --at SETTING --samples 0`` (address at the first three
points only). The access runs were repeated after their deck took its final
form, and those runs are given.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot
     - ff_cold
     - ff_low
     - ff_cold_wire_slow
     - ss_hot_wire_fast
   * - Write time ratio
     - at most 1.3
     - 1.216
     - 1.235
     - 1.249
     - 1.228
     - 1.226
   * - Clock to valid data
     - at most 5 ns
     - 2.220 ns
     - 0.922 ns
     - 1.460 ns
     - 0.926 ns
     - 2.209 ns
   * - Least bitline split, words 0x0000 and 0xffff
     - at least 100 mV
     - 360.5 mV
     - 699.5 mV
     - 586.4 mV
     - 499.2 mV
     - 518.8 mV
   * - Latch input split where the bitlines split least
     - reported
     - 260.4 mV
     - 435.8 mV
     - 366.8 mV
     - 365.4 mV
     - 328.5 mV
   * - Largest array or column device voltage
     - reported
     - 1.294 V
     - 1.606 V
     - 1.277 V
     - 1.606 V
     - 1.291 V
   * - Address bench, bits correct of 80
     - 80
     - 80
     - 80
     - 80
     - not run
     - not run
   * - Address bench at 0.9 V, bits correct of 80
     - 80 at tt (stretch)
     - 40
     - 80
     - 80 (at 1.08 V)
     - not run
     - not run

Every limit is met at the five points. The least split is in column 15 at
each point, on the word 0xffff. The address bench at 0.9 V, which the
stretch row judges at tt alone, read only 40 of 80 bits at ss_hot, 0.18 V
below the access range. A copy of that run with the sense delay's two new
stages removed read 80 bits, so the longer sense delay costs the reads at
that point. The case is listed in ``signoff/pending`` under
crossing_read_0v9_ss_hot. The largest device voltage, 1.606 V at ff_cold
with either wiring, is above the 1.541 V of ff_hot and is covered by the
device_voltage entry of ``signoff/pending``.
