====================
Duiret design faults
====================

Each entry is a failure met while the macro was built, with its cause and
the fix taken.

1. Hold leakage read four times too high
========================================

The first leakage run gave a hardened cell 5.7 times the plain cell's
current at fs_hot. The transient started from the ``.ic`` states with
``uic``, so the internal nodes of the tri-state stacks began at 0 V and were
still charging through currents of a few nA when the current was averaged.
The fix was to let ngspice solve the operating point with the stored states
held, and start the transient from it. The ratio at fs_hot with minimum
tri-states fell to 1.46. Cell-level decks now start from an operating point.
The macro decks skip it because it costs more than a cycle, and set every
cell, bitline and wordline by ``.ic`` instead. There every stack node lies on
a conducting path to a set node, so it settles within picoseconds.

2. Periphery left unpowered by a renamed node
=============================================

The first read of the assembled macro moved no output, and a two-cycle run
needed gmin stepping at its operating point. The expanded netlist showed
every periphery device on a node named ``{vdd}`` instead of ``vdd``. ngspice
renames a node that shares its name with a parameter when it stands beyond
about the 100th node of one subcircuit call, and the periphery call has 107
nodes with the supplies last. A deck of 100 resistor ports reproduced it,
and one with the supplies first did not. The periphery now takes vdd and vss
as its first two ports.

3. Sense enable far into the split
==================================

The first assembled read fired SAE 246 ps after WL at tt, when the bitlines
of column 15 were already 800 mV apart. The cell read current is about three
times the plan's estimate of 30 uA, because the bitline carries about 10 fF
rather than 20 fF. Two pairs of the sense delay chain were removed, which
put SAE about 150 ps after WL and left the least split of 10 mismatch seeds
at 340 mV at tt.

4. Precharge check placed after the write driver
================================================

The write bench first sampled the bitlines when WL15 rose and reported the
plain column as not precharged. By then the write driver had already pulled
one bitline of each pair low, as it should. The check now samples both pairs
at the clock edge of the write cycle, where the precharge ends.

5. Cost of a macro cycle
========================

A two-cycle read of the periphery with the core took 14.5 CPU-minutes with
a 10 ps step and the default sparse solver, against the plan's estimate of
about 20 s a cycle. The device evaluation of 4,300 PSP transistors costs
about 30 ms a Newton iteration, and the operating point alone took longer
than a cycle. KLU, reltol 1e-3, a 1 ns step limit for the idle phases and a
start from ``.ic`` states brought a cycle to about 25 CPU-seconds, with the
access time unchanged to the picosecond. Trapezoidal integration saved a
further 16% but moved the timing by up to 20 ps, so gear stays.

6. Macro top not self-contained
===============================

signoff refused the pattern and supply benches because the listed macro top
used subcircuits that its own file did not define. ``duiret.spice`` now
includes the periphery and the array.

7. Qcrit search step and window
===============================

ngspice's default charge tolerance of 10 fC exceeds the charge of a storage
node and left the time step almost uncontrolled. The Qcrit driver sets it to
0.01 fC with a step limit of a fiftieth of the window, which gives 0.05%
accuracy at a tenth of the cost of a 1 ps step. At 0.8 V and the slow corner
a cell struck near its Qcrit stayed undecided for tens of nanoseconds after
a 1 ns window, so the window is doubled a fixed number of times, up to
512 ns.

8. Inversion supply found at a false zero
=========================================

With a 0.5% bracket both temperatures ended on the same bracket edge, so the
difference of their Qcrits read exactly zero at 1.0125 V. The inversion
search uses a bracket of 1e-4.

9. Kit start-up file with the wrong kit variable
================================================

The machine's environment names another kit in ``PDK``, so the IHP start-up
file loaded OSDI files that do not exist. The Qcrit driver's workers and the
sweep set ``PDK=ihp-sg13g2`` themselves. The shared ngspice library also
ignores ``SPICE_USERINIT_DIR``, so the driver copies the start-up file into
each case folder and refuses to run unless a marker line from it was read.

10. Row loads started between the rails
=======================================

In the first decoder decks only some of the 17 cells on a row had ``.ic``
states. The others started near 0.58 V and skewed the wordline load. Every
cell of a deck now has its state set.

11. Slow control outputs
========================

The first sizing of the control's output stages gave 110 to 160 ps edges,
because gate load is about 1.2 fF/um and a fan-out-of-4 delay is about 60 ps
at tt. The output stages were resized to a fan-out of 3 to 5, giving 90 to
120 ps edges.

12. Pattern at 0.9 V stopped by the time step
=============================================

The pattern run at 0.9 V (tt, a stretch row) stopped 58 ns into the run with
"timestep too small" at the clock complement of the CE input latch. A run of
the first 75 ns without KLU (sparse solver, reltol 1e-3) passed that point
at the same cost of about 22 CPU-seconds a cycle. One with KLU and reltol
1e-4 was slower and was stopped. The whole 64-cycle run without KLU was not
made, so the row stays open and listed.

13. Core strike stalled at ss_cold
==================================

The strike bench at ss_cold spent more than ten minutes inside the first 1 ns
transient of the whole core, which begins with the operating point of about
3,800 transistors under the sparse solver. With KLU the four strikes and the
plain cell's Qcrit search took 107 CPU-seconds.

14. Unselected cells overwritten at sf_cold
===========================================

The pattern run at sf_cold read 488 of 512 bits. The reads were right and
the cells were wrong: rows 12 and 11 of column 1 changed state during writes
to other rows while their wordlines stayed below 10 mV. The cause was the
simulator, not the circuit. The macro decks set reltol 1e-3 and kept
ngspice's default chgtol of 10 fC, which is larger than the charge on a
storage node, so the step control could not see a node move. Whole rows
flipped inside single accepted steps of about 230 ps, and the same signature
appeared at tt under another stimulus. The decks' own options line is gone.
The configuration sets gear, reltol 1e-4, chgtol 1e-15 and KLU for every
run, and the two count decks (pattern, address) relax reltol alone, to 1e-3.
The pattern checks every cell at the end of every cycle, so a false flip
fails the pattern_cells row wherever it happens. The validation runs are in
entry 20.

15. Write enable held for the whole high phase
==============================================

WEN followed the write select until the clock fell, so every write held one
bitline of each column at 0 V through the high phase, and at the clock fall
PRE_B turned the precharge on about 200 ps before WEN released the write
stack (sf_cold). Its output stage was sized for a third of its gate load.
WEN is now the AND of the write select and the end of the write delay, so it
falls with the write pulse, and its output stage drives 102 um of write
driver gate at a fanout of about four.

16. Periphery lines moving at the start of every macro deck
===========================================================

With ``uic`` only the cells, bitlines and row lines were set, so the control
and decoder nodes started at 0 V and in the first 50 ps WLEN reached 0.55 V
and every wordline 0.3 V. The edge measures counted from t = 0, so a start-up
edge could shift a figure by a cycle. Every macro deck now begins with a
clock cycle with CE low, sets the control outputs to their idle levels, and
starts each edge measure at the clock edge of its own cycle. The timing
decks give no figure if any core cell has moved when the settling cycle
ends.

17. Supply level dropped from the generated PWL sources
=======================================================

The first typed-out decks of this revision drove every input and the clock
to a bare ``vdd`` instead of ``{vdd}``, because the line wrapper takes its
text apart as a Tcl list and drops one level of braces. The generator now
writes a placeholder and substitutes ``{vdd}`` after wrapping, as the
earlier version did.

18. Sense enable ahead of the drawn wordline
============================================

The first access run on the extracted core at tt moved no output of column
0, and on the critical path nine outputs stayed put. The drawn wordline
carries 79 fF of wire against the 6 fF estimate in the schematic array, so
its 10 to 90% rise took 225 ps instead of 60 ps, and WL15 crossed mid-rail
604 ps after the clock, 5 ps before SAE. The split at the tail threshold was
about 10 mV. The ten sense delay stages were lengthened to 0.26 um, which
moved SAE 320 ps later and gave a split of 516 mV on column 15 in a single
run at tt (critical path, no mismatch). Four and six long stages gave 108
and 228 mV. The wordline driver was kept, because a faster edge raises the
write time ratio. The schematic array now carries the extracted wire loads
(bitline 14.1 fF, WL 78.7 fF, WLB 49.9 fF, q 1.6 fF and qb 1.7 fF), so the
pattern, address and supply runs see the drawn lines.

19. Pattern over the CPU limit of one run
=========================================

On the configuration's solver settings the pattern at ss_cold, with its
retention dip and a 10 ns cycle, took 52 CPU-minutes (3118 s, 512 of 512 and
no cell wrong, before the changes of entry 18), above the 50 CPU-minute limit
of one run. The idle half of each cycle costs time steps as well. The first
16 cycles at tt took 872 CPU-seconds with a 10 ns cycle and 684 s with a
5 ns cycle. The high phase held a write pulse of 2.9 ns at ss_cold, with WL
falling 3.6 ns after the clock, so the write delay was cut from four
long-channel stages to two. WEN then falls 0.4 ns after the hardened cell
has flipped, and WL 2.4 ns after the clock (ss_cold, critical path). The
latest event of a read is valid data at 1.92 ns. The pattern and address
decks now run a 6 ns cycle, whose 3 ns high phase is 1.24 times the
longest of these.

20. Validation of the solver settings
=====================================

The configuration's settings (gear, reltol 1e-4, chgtol 1e-15, KLU) were
run against gear with reltol 1e-5 and chgtol 1e-17 on the timing benches at
commit 86ecde6, on the extracted critical path, with
``VALIDATE_RUNS='...' tclsh bench/validate.tcl 3`` (``make validate`` runs
the whole set). The table gives both figures.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Configuration
     - reltol 1e-5, chgtol 1e-17
     - Difference
   * - write ratio, tt
     - 1.21993
     - 1.21464
     - 0.44%
   * - write ratio, ss_cold
     - 1.20534
     - 1.20628
     - 0.08%
   * - clock to data, tt
     - 1.27508 ns
     - 1.27154 ns
     - 0.28%
   * - clock to data, ss_cold
     - 1.92445 ns
     - 1.91979 ns
     - 0.24%
   * - bitline split, tt
     - 499.361 mV
     - 495.251 mV
     - 0.83%
   * - bitline split, ss_cold
     - 303.534 mV
     - 301.391 mV
     - 0.71%

Every figure lies within 1%. These timing runs were not repeated on the
present circuit.

Only the pattern and address decks, whose figures count correct bits and
cells, carry a looser reltol of 1e-3, in a line after their include line
that overrides the configuration's reltol alone; they keep its chgtol, and
no deck sets chgtol or a step limit of its own. ``bench/validate.tcl`` makes
copies of address.sp and pattern16.sp (the checkerboard written downward,
every cell checked at the end of every cycle) at both reltols, each printing
beside its count the least margin of its checks, the distance of a sampled
level from half the supply on its right side. They were run on the circuit
of commit 3a9205b, with the decks' checks as in the commit that followed
(``VALIDATE_RUNS='...' tclsh bench/validate.tcl 8``, one run each):

.. list-table::
   :header-rows: 1

   * - Deck, corner
     - reltol 1e-4 (configuration)
     - reltol 1e-3 (count decks)
     - ngspice time
   * - address, tt
     - 80 bits, least margin 0.600 V
     - 80 bits, least margin 0.600 V
     - 880 s against 410 s
   * - address, ss_cold
     - 80 bits, least margin 0.540 V
     - 80 bits, least margin 0.540 V
     - 898 s against 420 s
   * - address, ff_hot
     - 80 bits, least margin 0.659985 V
     - 80 bits, least margin 0.659983 V
     - 836 s against 390 s
   * - pattern16, sf_cold
     - 0 cells wrong, least margin 0.539976 V
     - 0 cells wrong, least margin 0.539977 V
     - 1258 s against 571 s

The counts agree, and every sampled output and cell lies at its rail within
25 uV at both settings, so the looser reltol moves no figure of these decks
while it halves their run time. The whole pattern, with its retention dip,
was not run at reltol 1e-4; at 1e-3 it reads 512 of 512 bits with no cell
wrong at all five corners in every CI run. The landed settings, with
ngspice's default chgtol, were not rerun on the present circuit. The sense
delay gained two stages after this validation (entry 30), and the count
decks were not validated again on that circuit.

21. Typical wiring at every corner
==================================

Magic extracts the kit's typical wire capacitance, and the kit's wcs and bcs
corners move only its own resistor and capacitor devices, so the drawn
blocks carried typical wiring at every corner, and the estimated loads of
the schematic periphery and array were fixed values. The sense enable comes
from an inverter chain and never met a slow wire. Every wire capacitance now
follows the corner's wire param (1.15 at ss_cold, 0.85 at ff_hot). On the
critical path at ss_cold without mismatch, the bitline split at the tail
threshold fell from 303.5 mV to 236.0 mV (``signoff sim
signoff/duiret.toml bitline --corner ss_cold --samples 0``, on the tree that
became commit a9ef921, extracted path with its corner wiring), and the
extracted cells' Qcrit ratio at 1.08 V from 1.817 to 1.798. Both still meet
their rows, so no circuit was changed for the wiring alone.

22. Bitlines lifted above the supply by sensing
==============================================

The bitline bench now prints the largest voltage across any device of the
core and the column blocks. It showed the high bitline standing up to 84 mV
above vdd at ss_cold (54 mV at tt) from sensing to the next precharge, with
peaks of 54 to 85 mV. When pre_b rises the precharge pull-ups and equaliser
release their channel and overlap charge onto the floating bitlines, and the
sense amplifier's isolation devices do the same when SAE rises. Dummy PMOS
devices of half the releasing width, with both ends on the bitline, were
added to the precharge and the sense amplifier, each turned on by a local
inverter of its enable. The held level is now 12 mV above vdd at ss_cold and
below vdd elsewhere, with peaks of 20 to 39 mV lasting about 0.1 ns, and the
split fell by 5 to 6% (single runs of the bitline bench at tt, ss_cold and
ff_hot on the critical path, no mismatch). The largest device voltage is
still 1.485 V at ff_hot. It is set by WL15 dipping to -0.13 V as WLB15 falls
through the drawn WL to WLB coupling, and by kicks of the output latch's
inner node (1.428 V) and the sense latch (about 1.40 V) at clock edges. Those
are listed in ``signoff/pending``. The precharge inverter leaks, so each bit
of the leakage bench, which carries a whole precharge, leaks more.

23. No single slip but the enable swap moves the model
======================================================

The model fault must hold both stored states and bring the hardened cell's
Qcrit at 10 ps under the model's strike of 1.6 times the plain cell's. A
tri-state input taken from the node it drives leaves one stable state, so
the Qcrit search cannot run. With both NMOS enables on WL the extracted
cell's ratio was 1.609 at tt, 1.587 at ss_cold, 1.647 at ff_hot, 1.614 at
sf_cold and 1.625 at fs_hot (model bench on copies of the tree), so the
strike flipped hardened bits at ss_cold alone. Schematic copies at tt with
a weaker core pull-down, a tri-state input source on vdd, a diode-connected
core PMOS or the access gates on WLB all kept the ratio above 1.67. Most of
the cell's margin is the node capacitance that the tri-states add, which
no such slip removes. Only every enable off in hold, the enable swap, brings
the ratio to 1.50 to 1.52 at every corner, and 512 of 1024 hardened strikes
flip. The enable swap therefore serves as the model fault too.

24. Whole CI over its 60 minutes
================================

The clean-clone CI run of commit 63b900d passed in 64.2 minutes (3852 s
from the start of ``.ci/run`` to its end), over the 60 minutes that the
budget allows. Its longest run, the pattern at ss_cold, took 2584 s of
ngspice time, under the 50 CPU-minutes of one run. Two causes showed in its
run folders. signoff started the runs in the order of the rows that use
them, the locked rows first, and not in the order of the bench list, so the
five pattern runs started 12 minutes in, after the Qcrit, write, access,
bitline, leakage and supply runs. The faults ran only after every row, and
the decoder fault reran the address bench at tt for 459 s. The bench list
cannot change the first cause, since the locked rows set it. The decoder
fault now fails a row of its own, decoder_rows, whose bench drives the row
decoder alone through the 16 addresses with the wire and hardened cells of
each row as load and counts every wordline and complement at the wrong
level. A run takes 47 s at tt and 51 s at ss_cold, and the planted fault
gives 32 lines wrong at tt (``signoff sim`` on a patched copy). The project
row address_tt, which served only that fault, was removed. The clean-clone
CI run of commit 5b452b4 that followed took 65.8 minutes: its faults took
2.5 minutes in place of 7.7, but its pattern runs took 2576 to 2916 s in
place of 2306 to 2584 s, with the same decks and circuit, and the pattern
runs again started 14.7 minutes in. One run outside CI, of about 2.5
minutes, shared the machine as the pattern runs of 5b452b4 started, and
four such runs shared it in the last 12 minutes of the pattern runs of
63b900d, when three cores stood idle; the cause of the slower runs was not
found.
Only a shorter pattern run would bring the whole under 60 minutes, and the
overrun was listed in ``signoff/pending``.
The clean-clone CI run of commit fcd8de0, with nothing else running on the
machine, then took 54.9 minutes (3291 s): its pattern runs took 2126 to
2335 s and started 13.4 minutes in, and its faults took 147 s. The landing
CI of the same commit reported 3580 s (59.7 minutes). The budget is met
there with a thin margin, and the row was removed from the pending list.

25. Device voltage above the access range, three attempts
=========================================================

The largest voltage across an array or column device stays 1.485 V at
ff_hot after the bitline lift was removed (entry 22). A copy of the bitline
deck that prints every device pair above 1.34 V and writes the waveforms of
the nodes concerned was run on copies of the circuit of commit 63b900d
(``signoff sim`` of that deck at ff_hot, no mismatch, one run for each
attempt, critical path extracted). It named three causes: WL15 dips to
-0.165 V at 12.42 ns as WLB15 falls, which sets 1.485 V across the access
devices and the PMOS enables of row 15; the output latch's x_b is kicked
to 1.428 V at 17.25 ns, just after OLE falls, because ole_b rises on the
1.5 um PMOS enable while OLE falls on the 0.8 um NMOS enable; and the sense
latch's high node sab is kicked to 1.405 V at 17.50 ns, as SAE falls and sa
rises from the bitline through the isolation device and the overlap of
xpd_sab and xpu_sab. No attempt was landed.

1. The WL driver's NMOS doubled to 3.2 um, the output latch's clocked
   devices moved to the rails, and dummy PMOS devices on sa and sab driven
   by the inverse of SAE. The core figure fell to 1.457 V, but the output
   latch's inner node nin, now floating between its devices, was kicked
   below ground (1.677 V across xinn_in), and the dummies on the latch
   nodes raised sab to 1.429 V, since its kick comes at SAE's fall.
2. Pull-ups on sa and sab while SAE is low, and a minimum PMOS on x_b
   with its gate on OLE to take the excess charge back. The pull-ups hold
   the bitlines at vdd through the isolation devices while they should
   split (463 mV in place of 728 mV at the tail threshold) and sab still
   reached 1.422 V; x_b fell only to 1.417 V.
3. WL waits for WLB: the WL stage's input became a NAND of the row select
   and an inverter of WLB, so the WL driver is fully on while WLB falls.
   WL15 still dipped to -0.167 V, 90 ps before its driver's input moved,
   so the dip is set by the WL to WLB coupling against the driver, not by a
   driver already turning off.

The dip is the coupling of the drawn WL and WLB straps, which run side by
side across each row. A shield or a wider space between them, or WLB on
another metal layer, is a layout change, with the wire table, LVS and every
timing figure to redo, and was left for later. The latch kicks need
their devices matched in coupling (the PMOS and NMOS enables of the output
latch, the overlap of the sense latch's devices), which the two attempts
above did not reach. The row stays in ``signoff/pending`` with its best
figure of 1.485 V. Attempt 1's wider WL driver, the only change of it in
the core, brought the core figure to 1.457 V, and was not landed alone
because the latches stay at 1.43 V.

26. Counts that a failed check left short
=========================================

The decoder bench said that a failed measure stops the run with an error.
It does not: ngspice 45 prints the failure, leaves the vector undefined and
goes on, and a let that names a missing vector prints an error and leaves
its target as it was (a four-line deck run with ``ngspice -b``). So a sum
of lines or cells at the wrong level skipped a check that could not be
made, and the decoder's rows_wrong, the pattern's cells_wrong, the settling
guard of the timing decks (cells moved) and the bitline bench's device
voltages and bitline peaks, a maximum over pairs that reused one vector
name, could each come out short with no sign in the figure. Fix: each sum
counts the lines or cells at their right level, and the figure is the
number checked less that sum, so a check not made counts as wrong. Each
device pair and bitline peak has a vector of its own, and the bitline bench
prints its device voltages only when every one was measured. bits_correct,
the edge measures and the bitline split already failed safe: a count of
correct bits, or a counter of measured edges before the figure. Three
pytest cases point one check of the pattern, one measure of the decoder and
one device pair of the bitline bench at a missing vector. Run on the decks
of commit 3a9205b, the pattern case gave the earlier count and the decoder
case 0 lines wrong, and the bitline deck, with the edit aimed at its one
shared name, printed every device voltage.

27. Two layout builds at once
=============================

In the clean-clone CI run of commit a5c932f the enable_swap fault's build
failed, which signoff counts as no catch: KLayout stopped with
``FileNotFoundError`` on ``/tmp/ntap1_code_pre.py``. The kit's PCell
library writes each preprocessed module to a fixed name in the temporary
folder and removes it once loaded, and signoff built the two enable-swap
faults (both ``make layout``) side by side, so one run removed the file that
the other was about to read. The earlier clean-clone runs passed by timing
alone. Fix: ``make layout`` and ``make picture`` give each KLayout run a
temporary folder of its own through TMPDIR. Three ``make layout`` runs at
once in three clones then all passed, and no such file was left in /tmp.

28. Corner wiring on part of the extracted path
===============================================

The path benches added (wire - 1) times each port net's total extracted
capacitance to ground. Coupling between two port nets (827.6 fF in
duiret_path, 37.14 fF of it between WL15 and WLB15) therefore stayed at its
typical value and moved its 15% to ground, the 274 internal nets, the
storage nodes of row 15 and column 15 among them, got nothing, and WLB0 to
WLB14 ended up with about -1 fF to ground at ff_hot. Fix: ``make layout``
extracts duiret_path with ``signoff extract`` and writes a netlist with every
capacitor at its extracted value times the wire param, between its own two
nets, which signoff includes through the path's ``netlist`` key. The port
loads of the path were removed. A pytest compares the written netlist with
a fresh extraction device by device, and capacitor by capacitor as ngspice
evaluates it at wire 0.85 and 1.15. tools/qcrit.py, which scales the
capacitors of its own cells, refuses a netlist whose capacitors already
follow the wire param.

29. Decoder loads under m on a subcircuit
=========================================

The decoder bench loaded each row with ``duiret_cell m=16``, an m on a
subcircuit of the project's own, which ngspice can drop without a word, and
its wire adders went to -9.1 fF on WL at ff_hot. Sixteen repeated instances
a row were tried first. At tt that deck had reached only 57.6 of its 64 ns
after 6.5 CPU-minutes, against 49 s for the whole deck as landed, which
would have added about an hour of CPU to every CI run with the decoder
fault. A row of identical cells in one stored state behaves exactly as one
cell with every element taken 16 times, so ``make layout`` now writes the
row load from the extracted cell, with m=16 on each kit device (the kit's
model multiplies it through, and m=16 drew 16.0 times one device's current
in a check at tt) and every capacitor 16 times its value times the wire
param. A drawn cell carries its own length of the WL and WLB straps, and 16
of them come within 0.3% (WL) and 1.3% (WLB) of row 0 of the extracted core,
so no strap wire is added. pytest compares the row load with a fresh
extraction of the cell at two wire values.

30. Bitline split on its worst word
===================================

The bitline bench read row 15 holding the checkerboard only. With 0x0000
every column discharges the same side, and each high bitline sits beside
its neighbour's falling one. On the critical path with every capacitor on
the corner's wiring, ``signoff sim signoff/duiret.toml bitline --corner
ss_cold`` with the reads of 0x0000 and 0xffff gave a least split of 81.5 mV
(seed 10, column 0) and 82.3 mV (seed 7), under the row's 100 mV, and
115.9 to 169.6 mV at the other eight seeds. The sense latch's own input
split was 45.8 mV in the worst case. SAE fires a fixed delay after the read
starts, and clock to data was 1.94 ns at ss_cold against its 5 ns limit, so
the sense delay was lengthened. Three attempts were run on copies of the
seed 7 and seed 10 decks at ss_cold, each adding long-channel stages to the
sense delay:

1. Two more stages: least split 174.2 mV (seed 10) and 185.8 mV (seed 7).
2. Four more stages: 287.7 and 243.3 mV.
3. Six more stages: 315.0 and 351.6 mV.

Two stages were taken, the least that leaves margin, because every stage
also lengthens the wordline pulse and the access. With them the ten seeds
at ss_cold split 171.4 to 218.5 mV (``signoff sim`` of the bench at ss_cold
on the circuit of commit e2d1191, and the same in the CI run of commit
c0728e1), and clock to data at ss_cold rose from 1.94 to 2.08 ns. Below the
access range, at ss, 0.9 V and 125 C, the longer delay costs reads, as the
crossings record gives in its section 5. A shield or twist between neighbouring
pairs in the drawn core was not needed.

31. Tail-threshold probe that moved with the seed
=================================================

The bitline bench read the tail threshold from a probe whose gate ramped
over 10 ns, interpolated between time points where its exponential drain
current crossed 1.154 uA. The time points follow the rest of the circuit,
so the threshold spread from 0.470 to 0.488 V over the seeds at ss_cold,
while the probe alone (``mm_ok=0``) gives 0.4886 V at every seed in DC. The
probe's gate is now charged by a 1.154 uA source and discharged by a copy
of its own drain current, so it settles at the threshold by about 5 ns and
is read at 11.5 ns. It gives 0.4886 V at every seed at ss_cold, and the deck
withholds its figures if the gate moves by 1 mV or more between 9.5 and
11.5 ns.

32. Setup and hold script that counted held cells as wrong
==========================================================

``make setup-hold`` failed every step after the pattern checks began to
count the cells that hold: bench/setup_hold.tcl still started its count of
wrong cells at 0 and added the held ones to it, so a correct run counted
768 cells wrong. It now counts the held cells and takes the figure as the
cells checked less that count, as the pattern deck does. A pytest types out
one of its decks and runs its checks on ideal sources.

33. CI on a fresh Debian machine
================================

On Debian 13 with its own python3 first on PATH, ``.ci/run`` stopped at
``pip install pytest`` with "externally-managed-environment" (PEP 668).
``.ci/run`` now makes a virtual environment under build/ for pytest, takes
the klayout module from an interpreter of the machine that already has it,
and puts the environment's bin first on PATH for make and signoff.

34. Output latch node kicked below ground after a write
=======================================================

With a write between its two reads, the bitline bench gave a largest device
voltage of 1.541 V at ff_hot without mismatch, up from 1.485 V, across the
output latch's xinn_en in every column. The waveforms of column 3, written
from a copy of that run, show the cause. During a write the sense
amplifier's isolation devices are on, so its outputs follow the written
bitlines, and when the precharge restores them after the clock falls, outb
rises and inb_n falls. With OLE low, the node nin between xinn_en and
xinn_in floats, and the falling gate of xinn_in kicks it to -0.22 V while
x_b holds vdd for a stored 0. The WL15 dip of entry 25 now sets 1.515 V
across the access devices. The latch was not changed, and the item stays
in ``signoff/pending`` under device_voltage with the new figure.

35. Hold leakage ratio that counted a whole precharge for every bit
===================================================================

The leakage bench gave every cell a precharge of its own and added that
precharge's supply current to the bit's, though one precharge serves the 16
cells of a column and most of its current is its own leakage. The ratio at
ff_hot and 0.8 V read 1.345, 12% below the 1.536 of the cell and its access
devices, and the README called the added current a share. The bitline
leakage is now read by zero-volt sources between the precharge and a column
of two cells, and the precharge supply is not counted. The leakage bench at
ff_hot on commit f3f4188 gives 1.536 at 0.8 V and 1.491 at 1.32 V. Run again
at the three crossings, the ratio at ff_cold is 2.140, where the old count
read 1.419, and at ss_hot 2.069, so both are listed in ``signoff/pending``.
