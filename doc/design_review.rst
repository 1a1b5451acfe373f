=====================
Duiret design review
=====================

1. Findings
===========

The plan was reviewed by working concrete cases through it before any
design work, and again by a second reading of the plan against the
specification. Each finding that held is listed in the table below with the
fix taken and the run that covers it. No limit of the specification was
eased by any fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Each storage node carries the gates of one tri-state and the enable
       drains of the other, so a write sees the added capacitance as fully
       as a strike does. Long input channels would push the write ratio to
       1.4 or more before the Qcrit ratio reaches 1.6.
     - serious
     - Minimum-length input devices, tri-state drive sized for hold-mode
       restoring current, and a sizing sweep of the Qcrit, write and
       leakage ratios before the cell sizes were fixed.
     - ``make sweep`` (table in ``sweep/results.md``); rows
       qcrit_ratio_hold, qcrit_ratio_retention, write_time_ratio,
       hold_leakage_ratio
   * - 2
     - With SAE 1.0 ns after WL the low bitline reaches ground, so an
       early-SAE fault would still read correctly and only shorten the
       access time, which has no minimum.
     - serious
     - SAE is placed for about 150 mV of split at the worst sample, and WLEN
       ends at SAE.
     - rows bitline_diff (10 fixed seeds at five corners) and clk_to_q
   * - 3
     - The plain cell had no precharge and no write driver, so after a
       row-15 access its next write would compare unlike cells.
     - serious
     - A 17th column in the core (15 hardened dummies with WL low and the
       plain cell on row 15), with its own precharge, write driver and data
       latch in the timing benches on the periphery's pre_b and wen.
     - bench write, which prints both write times and withholds the ratio
       unless both bitline pairs are precharged at the clock edge of a
       write that follows a read of row 15
   * - 4
     - With the enables on the opposite wordlines both tri-states are off in
       hold but still loaded, so that fault might not move the model's
       strike figure.
     - serious
     - The model-moving fault is a tri-state input taken from the node it
       drives. The enable swap is aimed at write_time_ratio.
     - planted faults, not built yet (listed in signoff/pending)
   * - 5
     - The PMOS enables are gated by WL, so they fight the write while WL
       passes from the access threshold to VDD less the PMOS threshold.
     - minor
     - The overlap is part of the write ratio. An early row line for the
       PMOS enables stays the lever if sf_cold needs it.
     - ``make sweep`` at sf_cold; row write_time_ratio
   * - 6
     - At the plan's own ceilings CI would take 450 to 600 CPU-minutes.
     - serious
     - A budget of 200 CPU-minutes for the whole of CI. Every bench but the
       pattern run is one short transient or a cell-level search, and the
       inversion supply is found by bisection.
     - CPU time of every bench, in section 4 of the README
   * - 7
     - The supply estimate counted a full bitline swing on every read, and
       its items did not add up.
     - minor
     - Restated with WLEN ending at SAE.
     - row supply_current
   * - 8
     - Interpolation of Qcrit in log decay reads 6 to 12% high at 10 ps.
     - serious
     - The model is to fit a capacitive charge plus a restoring current to
       the 2, 5 and 20 ps points.
     - row model_agreement, not built yet (listed)
   * - 9
     - No run reached slow and hot or fast and cold, where the slowest
       access and the tightest races lie.
     - minor
     - Crossing runs at ss 1.08 V 125 C, ff 1.32 V -40 C and ff 1.08 V
       125 C before the corners close.
     - not run yet (listed)
   * - 10
     - A decoder that ignores A3 passes the checkerboard: addresses 0 and 8
       select row 0 and the checkerboard writes the same word to both, so
       every read is right while the macro holds 8 words.
     - serious
     - The pattern was reordered: the checkerboard is written to every word,
       then each address is read and its inverse written, then every
       inverse is read back, still 64 cycles. An aliased address now reads
       the inverse written through its twin. The order runs upward at
       1.15 V and above and downward below.
     - bench pattern
   * - 11
     - Input setup and hold are neither specified nor measured. A hold
       violation from a controller whose outputs move just after CLK would
       pass every bench, and an address still settling through the
       predecoder when WLEN rises could pulse a wrong wordline.
     - serious
     - Open. The input latch's own setup and hold are measured at tt;
       macro-level setup and hold at every corner, with the predecoder
       settling before WLEN, are still to be built.
     - listed in signoff/pending (setup_hold)
