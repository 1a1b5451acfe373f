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
     - Narrow input devices, wide enables that add hold-mode restoring
       current without leakage of their own, a PMOS input of 0.18 um
       because it leaks less at ff_hot, and a sizing sweep of the Qcrit,
       write and leakage ratios before the cell sizes were fixed.
     - ``make sweep`` (its table in "Cell sizing sweep"); rows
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
     - A tri-state input taken from the node it drives was planned as the
       model fault, but it leaves one stable state, so the Qcrit search
       cannot run. With every enable off in hold the extracted cell's ratio
       falls to about 1.50, under the model's strike at 1.6, so the enable
       swap is the model fault (row 31).
     - faults enable_swap (qcrit_ratio_hold) and enable_swap_model
       (model_strike_hard)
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
     - row model_agreement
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
     - Input setup and hold were neither specified nor measured. A hold
       violation from a controller whose outputs move just after CLK would
       pass every bench, and an address still settling through the
       predecoder when WLEN rises could pulse a wrong wordline.
     - serious
     - Setup and hold are specified at the bench sources (0.5 ns and
       0.3 ns). The address bench holds every input valid only from the
       setup time before each edge to the hold time after it, and inverts
       it outside that window, across writes and reads of five distinct
       words.
     - project row address (every corner), bench address

2. Review of the first landing
==============================

The first landing was read as netlists and waveforms, and copies of it were
rerun at single corners. The table lists each finding with its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The macro decks set reltol 1e-3 after the configuration's options and
       kept ngspice's chgtol of 10 fC, more than a storage node holds. Whole
       unselected rows flipped in single time steps of about 230 ps at
       sf_cold (the 24 missing bits of 488), and timing read 3 to 7% fast.
     - serious
     - One set of options in the configuration (gear, reltol 1e-4, chgtol
       1e-15, KLU). Only the count decks (pattern, address) set reltol
       1e-3, and every cell of the pattern is checked at the end of every
       cycle.
     - ``make validate`` (record in the design faults list); rows pattern
       and pattern_cells at every corner
   * - 13
     - WEN followed the write select for the whole high phase, so the
       precharge turned on at the clock fall while the write stack still
       conducted. Its output stage was sized for a third of its load.
     - serious
     - WEN is a pulse that ends with the write delay, from a NAND of the
       write select and the end of the write pulse, with an 8/16 um output
       stage for 102 um of write driver gate.
     - benches write (both bitline pairs precharged at each write's edge)
       and pattern
   * - 14
     - Under ``uic`` only cells and lines were set, so in the first 50 ps
       WLEN, every wordline, OLE and SAE rose together, and edge measures
       counted from t = 0.
     - serious
     - Every macro deck begins with a clock cycle with CE low, sets the
       control outputs idle, and measures every edge after the clock edge
       of its cycle. The timing decks give no figure if any core cell moved
       during that cycle.
     - every macro deck; the settling check of write, access and bitline
       (pytest case test_access_cell_moved)
   * - 15
     - The pattern ran upward at 1.15 V and above and downward below, so no
       corner ran both directions, and no unselected cell was checked.
     - serious
     - One stimulus at every corner: the checkerboard written upward, read
       and inverted downward, read back upward. Every cell is checked
       against its expected bit at the end of every cycle
       (pattern.cells_wrong).
     - rows pattern, pattern_tt and pattern_cells
   * - 16
     - Retention entry and exit ran on no bench.
     - serious
     - The pattern lowers the supply to vret and back at 4 mV/ns, with CLK
       and CE low, between the last write and the final reads, and checks
       every cell when the supply has returned.
     - rows pattern and pattern_cells at every corner
   * - 17
     - The write bench wrote one direction in one cell, did not check that
       the value held after WL fell, and loaded only column 15 with a sense
       amplifier.
     - minor
     - Both directions in both cells (the ratio is the worse), the written
       value checked after WL falls, and the plain column given the same
       sense amplifier and output latch. The WL 10 to 90% edge is printed.
     - row write_time_ratio
   * - 18
     - The bitline split was sampled at SAE's 50% crossing, when the latch
       tail already conducts, and the access window ended before 5 ns.
     - minor
     - The split is sampled where SAE reaches the tail device's threshold,
       read from a probe device of the tail's size at the same corner. The
       access window runs 6.5 ns past the clock edge.
     - rows bitline_diff and clk_to_q
   * - 19
     - Stale copies of the array and core netlists lay at the root, and the
       generator check covered two folders.
     - minor
     - The copies are removed and CI checks the whole tree after the
       netlists are typed out.
     - .ci/run
   * - 20
     - The README's figures named no run, and two claims had no record.
     - minor
     - Every figure names its run and netlist. The claims without a record
       are withdrawn.
     - README
   * - 21
     - The inversion search and the deck measures (access, bitline,
       leakage, pattern) had no tests, and the Qcrit driver ran two
       ngspice processes inside benches that signoff already runs side by
       side.
     - minor
     - pytest cases on ideal sources with known answers, in both orders,
       with missing or garbled inputs. The driver runs one process.
     - tests/test_decks.py and tests/test_qcrit.py
   * - 22
     - The cell was compared only with a plain cell of its own core, and
       barely beat a 6T cell upsized to the same leakage, losing at
       ss_cold, 0.8 V.
     - serious
     - The sweep adds 6T cells scaled by 1.5, 1.7, 1.8 and 2. The enables
       were widened (NMOS 0.40 um, PMOS 0.30 um) and the PMOS input
       lengthened to 0.18 um, and the sweep's row carries the drawn WL and
       WLB wire. The write target of 1.2 is not met with these sizes, and
       "Cell sizing sweep" says where the cell wins and by how much.
     - ``make sweep`` ("Cell sizing sweep"); rows qcrit_ratio_hold,
       write_time_ratio, hold_leakage_ratio on the extracted cells
   * - 23
     - Found on the extracted core: the drawn WL carries 79 fF of wire, so
       SAE fired as WL crossed mid-rail and the first access read column 0
       wrong.
     - serious
     - The sense delay stages are 0.26 um long, which moves SAE about
       320 ps later, and the schematic array carries the extracted wire
       loads, so the macro runs see the drawn lines.
     - rows bitline_diff and clk_to_q on the critical path, pattern and
       address on the macro

3. Review of the corners landing
================================

The corners landing was read as netlists, logs and waveforms, and short
benches were rerun on copies of it. The table lists each finding with its
fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - Magic extracts typical wiring at every corner, and the kit's wcs and
       bcs corners move only its own resistors and capacitors, so every
       wire of the drawn blocks was typical at every corner. At ss_cold the
       bitline split fell from 303.5 mV to 229.1 mV with every extracted
       capacitor of duiret_path scaled by 1.15.
     - serious
     - The estimated wire loads of the periphery, decoder and array are
       written as multiples of the corner's wire param. The Qcrit driver
       scales every capacitor of the extracted netlists it reads by
       SIGNOFF_WIRE. Decks that place a drawn block add (wire - 1) times the
       extracted capacitance of each port net, from
       ``bench/wire_table.txt``, which a test holds within 5% of a fresh
       extraction.
     - every row at every corner; tests/test_wire.py and the wire cases of
       tests/test_qcrit.py; passive crossings in the crossings record
   * - 25
     - The bitline bench's tail-threshold probe took its own mismatch draw,
       so the sampling instant followed the probe rather than the column.
     - minor
     - The probe device has ``mm_ok=0``.
     - row bitline_diff
   * - 26
     - The sense amplifier's isolation devices, with the precharge, lifted
       the high bitline about 0.13 V above vdd at ff_hot, so about 1.45 V
       stood across thin-oxide array and column devices on every read.
     - serious
     - See the design faults record, entry 22. The bitline bench prints the
       largest voltage across an array or column device.
     - bench bitline (device_v_max)
   * - 27
     - The setup of 0.5 ns and hold of 0.3 ns were a pass of the address
       bench at the bench sources, not measured figures.
     - serious
     - ``make setup-hold`` bisects the least setup and hold of each input
       group at the macro pins, at the configuration's solver settings.
       The rows at 0.5 and 0.3 ns stay.
     - ``make setup-hold``; "Duiret input setup and hold", sections 2 to 4
   * - 28
     - The inversion bench stopped with an error when Qcrit rose with
       temperature over the whole searched range.
     - minor
     - The bench prints the end of the range as a bound, with crossing = 0
       and a note that no crossing lies in the range.
     - row qcrit_inversion; tests/test_qcrit.py
   * - 29
     - The hold leakage ratio includes bitline leakage through the access
       devices, which both cells share, so it understates the cells' own
       ratio.
     - minor
     - The precharge of the leakage bench has a supply of its own, and the
       bench prints the cells' own ratio (ratio_cells) beside the row's.
     - bench leakage; tests/test_decks.py
   * - 30
     - signoff starts benches in the order listed, so the five pattern runs
       started only after the fifty bitline runs, and the longest fault ran
       after every row.
     - minor
     - The benches are listed longest first, though the clean-clone CI run
       of commit 63b900d showed that signoff starts runs in the order of the
       rows that use them, locked rows first, so the list does not set the
       start. The enable swap is aimed at the Qcrit ratio, a run of under a
       minute, in place of the write ratio. The decoder fault, which took
       7.7 minutes on the address bench after every row, is aimed at a row
       decoder bench of under a minute a corner (row decoder_rows).
     - signoff/duiret.toml; CPU table of the README
   * - 31
     - Most of the hardened cell's Qcrit ratio is the tri-states' node
       capacitance, which also slows the write. At tt, 1.08 V and 10 ps the
       schematic cell gives 5.425 fC against 2.618 fC, and 3.937 fC with
       every enable held off.
     - minor
     - Stated in the README's section on the upsized 6T cell. It is also why
       only a slip that turns every enable off in hold brings the cell under
       the model's strike, so the enable swap serves as the model fault.
     - README; fault enable_swap_model
   * - 32
     - On the extracted path, corner wiring was (wire - 1) times each port
       net's total to ground: coupling stayed typical, the 274 internal
       nets, storage nodes included, got nothing, and some WLB lines had
       negative capacitance to ground at ff_hot. With every capacitor at
       1.15, the ss_cold split of seed 5 fell from 183.3 to 174.5 mV (a run
       of the timing benches on copies of commit 77e2a16).
     - serious
     - The path's netlist is written by ``make layout`` from ``signoff
       extract`` with every capacitor times the wire param between its own
       nets, and given to signoff by its ``netlist`` key. tools/qcrit.py
       refuses such a netlist, since it scales its cells itself. See the
       design faults record, entry 28.
     - tests/test_wire.py (devices, and capacitors as ngspice reads them at
       wire 0.85 and 1.15); rows write_time_ratio, clk_to_q, bitline_diff
   * - 33
     - The decoder bench put m=16 on duiret_cell, a subcircuit of the
       project's own, and its WL adder was -9.1 fF at ff_hot.
     - serious
     - Each row is the extracted cell taken 16 times, by m on the kit's
       devices and by 16 times each capacitor, every capacitor on the wire
       param. See the design faults record, entry 29.
     - tests/test_wire.py (row load against the extraction); row
       decoder_rows; fault decoder_alias
   * - 34
     - The bitline bench read the checkerboard, its best word. Row 15
       holding 0x0000 split 81.5 mV at ss_cold (seed 10, column 0) on the
       wiring of finding 32.
     - critical
     - The bench reads 0x0000 and, after a write, 0xffff, and its figure is
       the least over both words, the 16 columns and the 10 seeds. The sense
       delay has two more stages. See the design faults record, entry 30. A
       copy of the deck reading 0x5555 and 0xaaaa at ss_cold, seed 10, on the
       landed circuit split at least 302.1 mV, against 174.2 mV for 0x0000 and
       0xffff, so neither checkerboard is the worse word.
     - row bitline_diff; tests/test_decks.py (least over both reads, word
       and column of the least)
   * - 35
     - The sense latch's own input split was not reported. It was 54.9 mV
       where the bitlines split 93.3 mV (0x0000 at ss_cold, seed 10, on
       copies of commit 77e2a16).
     - minor
     - The bitline bench prints latch_diff_mv, sa less sab where SAE
       reaches the tail threshold, least over both words and the columns.
     - bench bitline; tests/test_decks.py
   * - 36
     - The access bench read only the checkerboard.
     - minor
     - It reads 0x0000 and 0xffff, each after a read of its inverse, so
       every output moves in both, and gives the later of the two.
     - row clk_to_q; tests/test_decks.py
   * - 37
     - The tail threshold came from a gate ramp and spread 0.470 to 0.488 V
       over the seeds at ss_cold, against 0.4886 V for the probe alone in
       DC, which moved the split by 3 to 5 mV.
     - minor
     - The probe's gate settles at the threshold on its own drain current
       before the first read. See the design faults record, entry 31.
     - bench bitline (tail_threshold_v 0.4886 V at all ten seeds at
       ss_cold); tests/test_decks.py (a gate that has not settled gives no
       figure)
   * - 38
     - ``make setup-hold`` counted held cells as wrong, so every step failed
       and the README's setup and hold table could not be made again by the
       documented command.
     - serious
     - The script counts the held cells and takes wrong as checked less
       held. See the design faults record, entry 32.
     - tests/test_setup_hold.py; ``make setup-hold`` at every point on the
       circuit of commit c0728e1 ("Duiret input setup and hold")
   * - 39
     - ``.ci/run`` stopped at ``pip install pytest`` on Debian 13 with its
       own, externally managed python3 first on PATH.
     - serious
     - A virtual environment under build/, see the design faults record,
       entry 33.
     - clean-clone CI run with an empty HOME and Debian's root PATH
   * - 40
     - Each bit's hold leakage counted a whole precharge and read 1.345 at
       ff_hot, against 1.536 for the cell and its access devices.
     - minor
     - Bitline current is read between precharge and column (design faults
       record, entry 35).
     - bench leakage; tests/test_decks.py
