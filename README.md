# Duiret

Duiret is a 16-word by 16-bit single-port SRAM macro in IHP SG13G2, built
from sg13_lv transistors on one supply. Its bit cell adds two tri-state
inverters across a 6T core. The tri-states are enabled by a complementary
wordline (WLB) only while the wordline (WL) is low, so a cell in hold or
retention is held by two inverters on each node, and a write or read sees a
plain 6T core with extra load. The critical charge (Qcrit) of the cell
therefore stays high when the supply is lowered to 0.8 V for retention.
Access runs from 1.08 to 1.32 V, over -40 to 125 C.

## 1. Block diagram

The diagram shows the signal flow of one access.

```
            A[3:0] WE CE        D[15:0]                       Q[15:0]
               |                  |                              ^
      CLK -> input latches    input latches                output latches (16)
               |                  |                              ^
            control ---PRE_B, WEN, SAE, OLE------------------+   |
               | WLEN                                        |   |
        row decoder -- WL[15:0], WLB[15:0] -->  array 16 x 16 hardened cells
                                                  | BL/BLB[15:0]
                                 precharge + equaliser, write driver, sense amplifier (16)
```

A cycle starts at the rising edge of CLK, where the input latches close.
For a read, WLB of the addressed row falls, then WL rises, and the sense
amplifiers fire when the bitlines have split. The output latches are
transparent while OLE is high and hold the last read. For a write, the write
drivers pull one bitline of each column low during a pulse timed from CLK,
which ends about 0.4 ns after the hardened cell has flipped at ss_cold.
While CLK is low the bitlines are precharged.

## 2. Ports

The macro top is `duiret` in `spice/duiret.spice`, which includes the
periphery and the array.

| Port | Direction | Function |
|---|---|---|
| clk | input | clock; inputs are taken at its rising edge |
| ce | input | chip enable; with ce low a cycle does nothing |
| we | input | write enable, high for a write |
| a0 to a3 | input | word address |
| d0 to d15 | input | write data |
| q0 to q15 | output | read data, held until the next read |
| vdd, vss | supply | 1.08 to 1.32 V for access, 0.8 V for retention |

The timing below holds at every corner of the specification. The setup and
hold times are those that the `address` bench runs at every corner, whose
inputs are valid only from 0.5 ns before to 0.3 ns after each rising clock
edge at the bench sources, each source driving a kit buffer through 1 kOhm.
The least setup and hold measured at the macro pins are given after the
table.

| Parameter | Value |
|---|---|
| Clock period | at least 6 ns, half high and half low |
| Setup of a0 to a3, d0 to d15, we and ce | 0.5 ns |
| Hold of the same inputs | 0.3 ns |
| Clock to valid q | at most 5 ns (figures in section 3) |

The least setup and hold at the macro pins were found by bisection on the
schematic macro with corner wiring (`make setup-hold`, outside CI, 62.5 ps
steps at the bench sources, each referred to the pins), in a run of
`tclsh bench/setup_hold.tcl 8` on the circuit of commit c0728e1, 224 steps
of which 4 came from an earlier search of the same circuit. The record
"Duiret input setup and hold" gives every group. The table gives the worst
group at each point, its margin to the table above, and the least and
greatest clock to data of the passing reads.

| Point | Least setup | Margin to 0.5 ns | Least hold | Margin to 0.3 ns | Clock to data |
|---|---|---|---|---|---|
| tt, 1.20 V, 25 C | 0.172 ns | +0.328 ns | -0.041 ns | +0.341 ns | 1.333 to 1.391 ns |
| ss, 1.08 V, -40 C | 0.256 ns | +0.244 ns | -0.061 ns | +0.361 ns | 1.984 to 2.213 ns |
| ff, 1.32 V, 125 C | 0.162 ns | +0.338 ns | -0.036 ns | +0.336 ns | 1.061 to 1.092 ns |
| sf, 1.08 V, -40 C | 0.182 ns | +0.318 ns | -0.055 ns | +0.355 ns | 1.602 to 1.725 ns |
| fs, 1.08 V, 125 C | 0.249 ns | +0.251 ns | -0.051 ns | +0.351 ns | 1.742 to 1.826 ns |
| ss, 1.08 V, 125 C | 0.260 ns | +0.240 ns | -0.065 ns | +0.365 ns | 2.139 to 2.501 ns |
| ff, 1.32 V, -40 C | 0.095 ns | +0.405 ns | -0.030 ns | +0.330 ns | 0.888 to 0.919 ns |

Every point has at least 0.24 ns of setup margin (ss at 125 C the least)
and 0.33 ns of hold margin. The least clock to data is 0.888 ns, at ff,
1.32 V and -40 C, and the greatest 2.501 ns, at ss, 1.08 V and 125 C. The
two stages added to the sense delay (design faults record, entry 30) moved
clock to data by 0.07 to 0.17 ns against the run of commit 5b452b4, and
the least setup and hold by at most 1 ps.

Retention is entered and left with CLK and CE held low. The supply may then
move between its access level and 0.8 V at no more than 4 mV/ns. The
pattern bench lowers it at that rate, holds 0.8 V for 100 ns and raises it
again before its final reads.

## 3. Results

The figures below come from the clean-clone CI run of commit c0728e1
(`bash .ci/run` on 8 cores with an empty HOME and Debian's root PATH, with
`signoff run signoff/duiret.toml`), which ended SIGNOFF OPEN: every row
built is met at every corner, and only the five self-test rows, not built
yet, are open. `signoff run signoff/layout.toml` ended SIGNOFF PASS in the
same run. Every wire
capacitance follows the corner's wire param (1.15 at ss_cold, 0.85 at
ff_hot, 1.00 elsewhere). The source column says what was simulated:

- extracted: the drawn cells (and for the strike the drawn core) from
  Magic, with every capacitor scaled by the wire param;
- path: the schematic periphery with the extracted critical path
  (`duiret_path`), every capacitor of which, coupling included, is its
  extracted value times the wire param between its own two nets;
- schematic: the schematic macro, its array with estimated wire loads
  scaled by the wire param;
- model: the real-number strike model, fitted to extracted-cell runs at the
  same corner and 1.08 V.

The wire param reaches the capacitances as follows.

| Where | What follows the wire param |
|---|---|
| critical path (`duiret_path`) | every extracted capacitor, in the netlist that `make layout` writes to `build/netlist` |
| Qcrit, strike, inversion and model benches | every extracted capacitor of the cells and core, scaled by `tools/qcrit.py` |
| decoder bench | every capacitor of its row load, the extracted cell taken 16 times |
| schematic periphery, row decoder and array | their estimated wire loads |
| leakage bench | (wire - 1) times each port net's extracted total, to ground, so coupling stays typical in this DC figure |

The read-current rows of `signoff/layout.toml`, which are DC figures, and
the check of the critical path against the whole core in section 6, whose
core gets (wire - 1) times its port nets' totals, keep typical wiring.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | Source |
|---|---|---|---|---|---|---|---|
| Qcrit ratio, hold at 1.08 V | at least 1.6 | 1.841 | 1.798 | 1.898 | 1.841 | 1.860 | extracted |
| Qcrit ratio, retention at 0.8 V | at least 1.3 | 1.792 | 1.733 | 1.860 | 1.768 | 1.817 | extracted |
| Hardened Qcrit at 1.08 V, fC (plain cell) | | 6.487 (3.523) | 6.686 (3.718) | 6.314 (3.326) | 6.487 (3.523) | 6.530 (3.511) | extracted |
| Strike of 1.26 times the plain Qcrit: plain cells flipped | at least 1 | 4 | 4 | 4 | 4 | 4 | extracted |
| Same strike: hardened cells flipped | at most 0 | 0 | 0 | 0 | 0 | 0 | extracted |
| Write time ratio | at most 1.3 | 1.220 | 1.203 | 1.273 | 1.217 | 1.237 | path |
| Clock to valid q, reads of 0x0000 and 0xffff, ns | at most 5 | 1.389 | 2.081 | 1.092 | 1.667 | 1.811 | path |
| Bitline split at sense enable, words 0x0000 and 0xffff, 10 seeds, least to greatest, mV | at least 100 | 394.4 to 459.7 | 171.4 to 218.5 | 659.4 to 727.8 | 249.7 to 301.5 | 378.4 to 442.6 | path |
| Sense latch input split at sense enable, 10 seeds, mV | reported | 283.0 to 313.4 | 114.6 to 141.1 | 453.1 to 472.8 | 179.8 to 208.6 | 265.6 to 289.0 | path |
| Pattern, bits correct | at least 512 | 512 | 512 | 512 | 512 | 512 | schematic |
| Pattern, cells off their bit | at most 0 | 0 | 0 | 0 | 0 | 0 | schematic |
| Address, bits correct at 0.5 ns setup and 0.3 ns hold | at least 80 | 80 | 80 | 80 | 80 | 80 | schematic |
| Row decoder, lines at the wrong level | at most 0 | 0 | 0 | 0 | 0 | 0 | schematic decoder, rows of the extracted cell as load |
| Model Qcrit error at 10 ps, % | at most 10 | 0.175 | 0.238 | 0.122 | 0.112 | 0.073 | model |
| Model strike of 1.6 times the plain Qcrit: plain bits flipped | at least 1 | 4 | 4 | 4 | 4 | 4 | model |
| Model, same strike: hardened bits flipped | at most 0 | 0 | 0 | 0 | 0 | 0 | model |
| Largest device voltage, 10 seeds, V | reported | 1.454 to 1.459 | 1.318 to 1.336 | 1.544 to 1.553 | 1.335 to 1.340 | 1.283 to 1.299 | path |
| Bitline peak above vdd, 10 seeds, mV | reported | 25.1 to 27.1 | 31.3 to 33.4 | 21.5 to 23.8 | 30.4 to 32.1 | 20.3 to 21.1 | path |

The rows judged at one corner only follow. The two hold leakage ratios come
from the leakage bench of commit f3f4188, run alone at ff_hot (`signoff sim
signoff/duiret.toml leakage --corner ff_hot`), and the other rows from the
CI run above.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| Hold leakage a bit at 0.8 V, hardened over plain | at most 1.8 | 1.536 | ff_hot | extracted cells |
| The same, the cells alone (ratio_cells) | reported | 1.715 | ff_hot | extracted cells |
| Hold leakage ratio at 1.32 V | reported | 1.491 | ff_hot | extracted cells |
| Supply current at 50 MHz, uA | at most 170 | 111.0 | tt | schematic |
| Pattern at the typical corner (pattern_tt) | at least 512 | 512 | tt | schematic |
| Five words at 0.9 V, stretch | at least 80 | 80 | tt | schematic |
| Supply below which Qcrit rises with temperature | reported | 1.32 V, a bound | tt | extracted |
| Qcrit ratio at 1.08 V, stretch | at least 2 | 1.798, missed | ss_cold | extracted |

Notes on these figures:

- The hold leakage ratio counts each bit's cell and its two access
  devices, with the bitlines at vdd. The cells alone leak 6825 pA
  (hardened) against 3980 pA (plain) at ff_hot and 0.8 V, a ratio of 1.715,
  under the row's 1.8.
- Qcrit rises with temperature over the whole searched range of 0.5 to
  1.32 V (by 0.137 fC at 0.5 V and 0.039 fC at 1.32 V), so no inversion
  lies in it, and 1.32 V is printed as a bound, not a crossing.
- The stretch row of a Qcrit ratio of 2 is missed at every corner (1.798
  to 1.898). It gates nothing.
- The least bitline split of every corner is that of seed 1, column 7, on
  the word 0xffff. It is 171.4 mV at ss_cold, 71% above the row's 100 mV.
  The sense latch's own inputs see about two thirds of the bitline split,
  through the isolation devices.
- The tail threshold that times the split is the same at all ten seeds at
  each corner (0.4886 V at ss_cold, 0.3733 V at tt, 0.2209 V at ff_hot).
- The largest device voltage is above the 1.32 V top of the access range
  at tt, ss_cold, sf_cold and ff_hot. After a write the output latch's node
  nin is kicked below ground (design faults record, entry 34), and WL15
  still dips below ground as WLB15 falls. It is listed in `signoff/pending`
  with its causes, and the design faults record gives the three attempts
  made on the earlier causes.

## 4. Hardened cell against an upsized 6T cell

The hardened cell's Qcrit comes from two sources. The tri-states add node
capacitance (their input gates and their enables' drains), and in hold they
add restoring current. The two were separated on the schematic cells at tt,
1.08 V and 10 ps decay (`tools/qcrit.py ratio` with the decay set to 10 ps,
run on the tree of commit 70e2676). duiret_cell gave 5.425 fC against
2.618 fC for plain_cell, a ratio of 2.07. A copy with every enable held off
gave 3.937 fC, a ratio of 1.50. The node capacitance therefore gives about
half of the gain over the plain cell, and the restoring current the other
half. The capacitance is the part that the write must also charge, so it is
the trade that sizes the cell.

A customer who needs more Qcrit today upsizes a 6T cell. The sizing sweep
(`make sweep`, schematic cells on a row with the drawn WL and WLB wire,
written to the record "Cell sizing sweep") compares duiret_cell with plain_cell scaled
by 1.5, 1.7, 1.8 and 2. The hardened cell's hold leakage at ff_hot and
0.8 V is 1.534 times the plain cell's in the sweep, so the 6T of equal
leakage lies between the 1.5 and 1.7 scales and its Qcrit is interpolated
there. The table gives both Qcrit ratios against the unscaled plain cell,
with the write ratios at the row decoder's 3.2 um WL driver. The sweep was
run before the wire capacitances followed the corner, so every point of it
carries typical wiring, and it was not rerun since.

| Corner | duiret_cell, 1.08 / 0.8 V | Equal-leakage 6T, 1.08 / 0.8 V | Gain, 1.08 / 0.8 V | Write ratio, duiret_cell | Write ratio, 6T x1.5 to x1.7 |
|---|---|---|---|---|---|
| fs_hot  | 2.143 / 2.031 | 1.635 / 1.635 | +31.1% / +24.2% | 1.209 | 1.061 to 1.076 |
| sf_cold | 2.086 / 1.950 | 1.635 / 1.634 | +27.6% / +19.3% | 1.176 | 0.994 to 0.999 |
| ff_hot  | 2.165 / 2.072 | 1.639 / 1.635 | +32.1% / +26.7% | 1.247 | 1.072 to 1.089 |
| ss_cold | 2.058 / 1.905 | 1.630 / 1.630 | +26.3% / +16.9% | 1.164 | 0.999 to 1.004 |

The hardened cell is worth its area where Qcrit at a given leakage counts.
It holds 17 to 32% more charge than the upsized 6T of equal leakage at
every swept corner and both supplies. Its gain is smallest at ss_cold and
0.8 V, because the tri-states' restoring current falls faster with the
supply than the core's. It does not win on write time. It writes 10 to 17%
slower than the upsized 6T, whose own write ratio stays near 1.0 to 1.09,
and it misses the sweep's schematic target of 1.2 at ff_hot and fs_hot.
It also carries 14 transistors against 6. The plain cell is drawn in the
hardened cell's frame for matching, so no compact 6T layout exists here to
compare area with. The cells of the first landing gained at most 9% and
lost at ss_cold and 0.8 V, so the enables were widened and the PMOS input
lengthened, as "Cell sizing sweep" explains.

These are schematic figures. On the drawn cells the Qcrit ratio against the
drawn plain cell is 1.798 to 1.898 at 1.08 V and 1.733 to 1.860 at 0.8 V
(section 3), below the schematic's 1.905 to 2.165, and no upsized 6T is
drawn. Whether the gain over an upsized 6T
of equal leakage holds after extraction has therefore not been measured.

## 5. Strike model

`model/duiret.sv` is a real-number SystemVerilog model of the macro. It has
the macro's ports, with the address and data as vectors, and its cycle. A
write takes place on a CLK rise with CE and WE high, and a read on a CLK
rise with CE high and WE low puts the word on q, which holds it until the
next read. The 16 by 16 hardened bits are kept in a packed array, so that a
bench can force a whole word, and the plain bit of the core's 17th column
sits beside word 15 and is written with d15.

A strike is a task that takes the word, the column (16 for the plain bit),
the struck node (q or qb), the charge in fC and the decay in ps. The strike
pulls the struck node toward the other rail. The bit flips when the charge
exceeds the Qcrit of its cell, node and stored bit at that decay, which the
model takes as a capacitive charge plus a restoring current times the
decay:

    Qcrit = Q0 + I * tau

Q0 and I are fitted by least squares to the transistor Qcrit at 2, 5 and
20 ps for each of eight lines (two cells, two nodes, two stored bits). The
model reads them from a parameter file named by the plusarg
`+duiret_params`, and stops on a missing file, a missing or repeated line,
or a field that is not a number.

The `model` bench (`tools/model.tcl`, a command bench of the sign-off
configuration) makes the parameters at the corner and 1.08 V from the
extracted duiret_cell and plain_cell, which signoff hands it with the
corner's wire scale applied by `tools/qcrit.py`. The model has no supply
input. Its Qcrit lines are those of the 1.08 V access supply. At the 0.8 V
retention supply the cells' Qcrit is lower, so the model must not be used
for strikes during retention. It runs the Qcrit search at
2, 5, 10 and 20 ps for both cells, each decay in a folder of its own, fits
the lines into the run folder, compiles the model and `model/strike_bench.sv`
in Icarus Verilog and runs them. The bench first finds the model's own Qcrit
at 10 ps by bisection on its strike, then strikes every hardened bit and the
plain bit, on both nodes in both stored states, with 1.6 times the plain
cell's transistor Qcrit at 10 ps, the specification's least ratio. It prints
the worse relative error of the two cells' 10 ps Qcrit against the
transistors (qcrit_error_pct) and the flips of each kind. Its results are in
section 3.

The planted fault `enable_swap_model` is the enable swap of the Qcrit row,
applied to the drawn cell and its schematic. Every enable is then off in
hold, so the hardened cell keeps only its node capacitance and its Qcrit
ratio falls to about 1.5, below the strike of 1.6. It must fail
model_strike_hard at every corner. The design faults record explains why
no other slip that was tried does so.

## 6. Layout

The hardened cell, the plain cell and the core are drawn by
`layout/duiret_layout.py` from the kit's SG13_dev PCells, with q and qb
mirrored and WL and WLB running across each row as straps. The plain cell
sits in a 17th column on row 15, beside cell (15, 15). A fourth block,
`duiret_path`, is the core with rows 0 to 14 of columns 0 to 14 reduced to
their two pass devices, and carries the timing benches. `make layout`
writes the GDS files to `build/gds`, then extracts `duiret_path` and the
hardened cell with `signoff extract` and writes, with
`layout/wired_netlist.tcl`, the critical path and the decoder bench's row
load to `build/netlist` with every capacitor on the wire param. `make
picture` redraws the picture below. The hardened cell measures 9.00 by 3.62 um.

![Drawn core](doc/duiret_core.png)

`signoff/layout.toml` checks DRC and LVS on the four blocks, a read current
of cell (15, 15) on each block alone, and the kit's LU.b and wide-metal
spacing rules with `tools/layout_rules.py`.
In the clean-clone CI run of commit c0728e1 it ended SIGNOFF PASS, with
its missing-via fault caught in 19 s.

The critical path was checked once against the whole extracted core at tt,
on commit fcd8de0, by typing out the timing decks with
`tclsh decks.tcl duiret_core` in a copy of `bench/` and running them
through `signoff sim`. The table compares the two.

| Figure at tt | Whole core | Critical path | Difference |
|---|---|---|---|
| Write time ratio | 1.21997 | 1.21993 | 0.003% |
| Clock to data | 1.27512 ns | 1.27508 ns | 0.003% |
| Bitline split at the tail threshold | 497.7 mV | 499.4 mV | 0.33% |

The three decks took 831 CPU-seconds together on the whole core, and about
150, 150 and 55 seconds of ngspice time each on the path. That check came
before the path's capacitors followed the wire param, the reads of 0x0000
and 0xffff and the longer sense delay, and it was not run again.

## 7. Verification

`signoff` is a tool the project needs: it runs the benches at the corners of
the specification and holds each figure to its limit. Only a run whose last
line is SIGNOFF PASS is signed off. The make targets are listed below.

| Command | What it does |
|---|---|
| `make netlists` | types out the generated netlists and decks |
| `make layout` | draws the four blocks into `build/gds` and writes the netlists on the wire param into `build/netlist` |
| `make test` | what CI runs: the above, then `signoff run` on both configurations side by side with pytest beside them, then prints `signoff/pending` and the pytest log |
| `make sweep` | the cell sizing sweep (outside CI); writes the record "Cell sizing sweep" and its plot |
| `make validate` | the solver settings against tighter tolerances (outside CI) |
| `make crossings` | each block's shortest benches at the crossings of the specification's ranges, and the timing benches with devices set against wiring (outside CI); recorded in "Duiret crossings" |
| `make setup-hold` | the least setup and hold of each input group at the macro pins, by bisection (outside CI); writes "Duiret input setup and hold" |
| `make wire-table` | extracts the drawn blocks and rewrites `bench/wire_table.txt` and the decks' wire loads, after a layout change |

The tools are ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, KLayout
with its Python module, Magic and Netgen for extraction and LVS, Icarus
Verilog (iverilog and vvp) for the strike model, Tcl, Python 3 with pytest,
and for `make sweep` gnuplot (Debian's gnuplot-nox).
`.ci/run` installs what it uses and stops with a message when a tool of the
machine is missing. Debian's own python3 refuses `pip install` (PEP 668), so
pytest goes into a virtual environment in `build/venv`, which takes the
klayout module from an interpreter of the machine that already has it (or
from PyPI where none has) and comes first on PATH for make and signoff. The
script prints the ngspice, Icarus and Python versions that it runs.

The time of each run in a whole sign-off follows, from the clean-clone CI
run of commit c0728e1 on an 8-core machine, one ngspice thread a run and up
to eight runs sharing the machine. For the decks it is ngspice's elapsed
time, and for the command benches (qcrit, strike, inversion, model) the
time from the start to the end of the run's folder.

| Bench | Runs in a sign-off | Time a run | Total |
|---|---|---|---|
| pattern | 5 | 2234 to 2461 s (ss_cold the longest) | 196 min |
| bitline | 50, 10 seeds at each corner | 117 to 161 s | 116 min |
| address | 6, five corners and 0.9 V at tt | 389 to 436 s | 42 min |
| write | 5 | 125 to 147 s | 11 min |
| access | 5 | 118 to 142 s | 11 min |
| strike | 5 | 120 to 135 s | 10.5 min |
| supply | 1 | 543 s | 9.1 min |
| decoder | 5 | 41 to 50 s | 3.9 min |
| qcrit | 10 | 9 to 22 s | 2.4 min |
| model | 5 | 26 to 28 s | 2.2 min |
| inversion | 1 | 46 s | 0.8 min |
| faults decoder_alias, enable_swap and enable_swap_model | 15 runs and their builds | | 138 s of wall time |
| signoff/layout.toml, whole | 1 | | about 2 min |
| pytest, beside signoff | 1 | 285 s | 4.8 min |

The sum is about 415 minutes of run time, of which the bitline bench's two
reads and the write between them take 116 minutes, against 62 minutes for
the single read of the checkerboard in the CI run of commit fcd8de0. No
single run reaches the 50 CPU-minutes allowed to one run. The pattern at
ss_cold comes nearest, at 41.0 minutes. The whole of CI took 57.1 minutes
(3428 s from the start of `.ci/run` to its end), within the 60 minutes that
the budget allows, with less margin than before. The locked rows now list
the pattern first, so the five pattern runs started within a minute of
`.ci/run` and ended 38 to 42 minutes in, while the other benches shared the
three remaining cores. The last rows (the supply and the address benches at
every corner) ended about 55 minutes in, and the faults then took 138 s.

## 8. Files

The folders hold the following.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file; array.tcl, periphery.tcl and row_decoder.tcl type out the regular netlists beside them |
| layout/ | the KLayout script of the drawn blocks and its picture; wired_netlist.tcl, which puts the extracted netlists on the wire param |
| bench/ | ngspice decks of the benches; decks.tcl types out the macro and core decks and the wire loads of the drawn blocks from wire_table.txt, which wire_table.tcl writes from an extraction; decoder.tcl types out the row decoder's bench, whose rows load it with the row load of `build/netlist`; setup_hold.tcl bisects setup and hold |
| model/ | the real-number strike model and its strike bench, in SystemVerilog |
| tools/ | qcrit.py, the Qcrit bisection driver; model.tcl, the model bench that fits the strike model; layout_rules.py, the LU.b and wide-metal checks |
| tests/ | pytest cases, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| sweep/ | the cell sizing sweep and its results |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the design review table, the design failures met, the crossing runs and the setup and hold record |
