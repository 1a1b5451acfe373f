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
hold times are those of the `address` bench, whose inputs are valid only
from 0.5 ns before to 0.3 ns after each rising clock edge at the bench
sources, each source driving a kit buffer through 1 kOhm.

| Parameter | Value |
|---|---|
| Clock period | at least 6 ns, half high and half low |
| Setup of a0 to a3, d0 to d15, we and ce | 0.5 ns |
| Hold of the same inputs | 0.3 ns |
| Clock to valid q | at most 5 ns (figures in section 3) |

Retention is entered and left with CLK and CE held low. The supply may then
move between its access level and 0.8 V at no more than 4 mV/ns. The
pattern bench lowers it at that rate, holds 0.8 V for 100 ns and raises it
again before its final reads.

## 3. Results

Every figure below was made on the tree of commit 86ecde6 by
`signoff sim signoff/duiret.toml BENCH --corner C`, one bench at one corner
in each run. The netlist column says what was simulated. The cells and the
critical path are extracted from the drawn layout (Magic, typical
capacitances). The periphery and the macro array are schematics, and the
array carries the extracted wire loads of the core. The table gives the
typical corner (tt, 1.2 V, 25 C) and the worst of the corners that the
row is judged at.

| Row | Limit | tt | Worst corner | Netlist | Bench |
|---|---|---|---|---|---|
| Qcrit ratio, hold at 1.08 V | at least 1.6 | 1.841 | 1.817 (ss_cold) | extracted cells | qcrit |
| Qcrit ratio, retention at 0.8 V | at least 1.3 | 1.792 | 1.745 (ss_cold) | extracted cells | qcrit |
| Strike at 1.26 times the plain Qcrit, plain flips of 4 | at least 1 | 4 | 4 at every corner | extracted cells and core | strike |
| Same strike, hardened flips of 4 | at most 0 | 0 | 0 at every corner | extracted cells and core | strike |
| Supply below which Qcrit rises with temperature | reported | none from 0.5 to 1.32 V | tt only | extracted cell | inversion |
| Write time ratio, WL rise to flip | at most 1.3 | 1.220 | 1.263 (ff_hot) | extracted critical path, schematic periphery | write |
| Clock to valid data | at most 5 ns | 1.275 ns | 1.924 ns (ss_cold) | extracted critical path, schematic periphery | access |
| Bitline split at the tail threshold, no mismatch | at least 100 mV | 499.4 mV | 303.5 mV (ss_cold) | extracted critical path, schematic periphery | bitline |
| Hold leakage ratio at 0.8 V | at most 1.8 | 1.461 | 1.534 (ff_hot, judged there) | extracted cells, schematic precharge | leakage |
| Hold leakage ratio at 1.32 V | reported | | 1.483 (ff_hot) | extracted cells, schematic precharge | leakage |
| Supply current, 50 MHz write and read | at most 170 uA | 106.4 uA | tt only | schematic macro | supply |
| Pattern, bits correct of 512 | 512 | 512 | 512 at every corner | schematic macro | pattern |
| Pattern, cells off their bit at any cycle end | 0 | 0 | 0 at every corner | schematic macro | pattern |
| Five words at setup and hold, bits correct of 80 | 80 | 80 | 80 at every corner | schematic macro | address |
| Same at 0.9 V (stretch) | 80 | 80 | tt only | schematic macro | address |

The write times at tt are 191.6 ps for the hardened cell and 159.0 ps for
the plain cell, with a WL edge of 236 ps (10 to 90%), and 136.8 ps against
109.3 ps at ff_hot. The inversion bench found the Qcrit of the drawn cell
higher at 125 C than at -40 C at every supply from 0.5 to 1.32 V, by
0.137 fC at 0.5 V and 0.039 fC at 1.32 V (0.032 fC at 1.8 V in one wider
search), so Qcrit rises with temperature over the whole range and the
bench gives no crossing. That stretch row is listed in `signoff/pending`.
The bitline row above is of single runs without mismatch. With the 10
mismatch seeds of the row at ss_cold, the corner of the least split, the
least was 200.8 mV (seed 7). At 0.9 V the address bench also read 80 of 80
at sf_cold, fs_hot and ff_hot, and 40 of 80 at ss_cold, where the stretch
row is not judged.

Rows not met at every corner and every part not built yet (the model and the
self-test logic with its flow) are listed with their figures or reasons in
`signoff/pending`, which CI prints.

## 4. Hardened cell against an upsized 6T cell

A customer who needs more Qcrit today upsizes a 6T cell. The sizing sweep
(`make sweep`, schematic cells on a row with the drawn WL and WLB wire,
written to `sweep/results.md`) compares duiret_cell with plain_cell scaled
by 1.5, 1.7, 1.8 and 2. The hardened cell's hold leakage at ff_hot and
0.8 V is 1.534 times the plain cell's, so the 6T of equal leakage lies
between the 1.5 and 1.7 scales and its Qcrit is interpolated there. The
table gives both Qcrit ratios against the unscaled plain cell, with the
write ratios at the row decoder's 3.2 um WL driver.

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
lengthened, as `sweep/results.md` explains.

These are schematic figures. On the drawn cells the Qcrit ratio against the
drawn plain cell is 1.745 to 1.873 (section 3), below the schematic's 1.905
to 2.165, and no upsized 6T is drawn. Whether the gain over an upsized 6T
of equal leakage holds after extraction has therefore not been measured.

## 5. Layout

The hardened cell, the plain cell and the core are drawn by
`layout/duiret_layout.py` from the kit's SG13_dev PCells, with q and qb
mirrored and WL and WLB running across each row as straps. The plain cell
sits in a 17th column on row 15, beside cell (15, 15). A fourth block,
`duiret_path`, is the core with rows 0 to 14 of columns 0 to 14 reduced to
their two pass devices, and carries the timing benches. `make layout`
writes the GDS files to `build/gds`, and `make picture` redraws the picture
below. The hardened cell measures 9.00 by 3.62 um.

![Drawn core](doc/duiret_core.png)

`signoff/layout.toml` checks DRC and LVS on the four blocks, a read current
of cell (15, 15) on each block alone, and the kit's LU.b and wide-metal
spacing rules with `tools/layout_rules.py`.
A run of it at commit 86ecde6 (`signoff run signoff/layout.toml`) ended
SIGNOFF PASS in 175 CPU-seconds.

The critical path was checked once against the whole extracted core at tt,
on the same commit, by typing out the timing decks with
`tclsh decks.tcl duiret_core` in a copy of `bench/` and running them
through `signoff sim`. The table compares the two.

| Figure at tt | Whole core | Critical path | Difference |
|---|---|---|---|
| Write time ratio | 1.21997 | 1.21993 | 0.003% |
| Clock to data | 1.27512 ns | 1.27508 ns | 0.003% |
| Bitline split at the tail threshold | 497.7 mV | 499.4 mV | 0.33% |

The three decks took 831 CPU-seconds together on the whole core, and about
150, 150 and 55 seconds of ngspice time each on the path.

## 6. Verification

`signoff` is a tool the project needs: it runs the benches at the corners of
the specification and holds each figure to its limit. Only a run whose last
line is SIGNOFF PASS is signed off. The make targets are listed below.

| Command | What it does |
|---|---|
| `make netlists` | types out the generated netlists and decks |
| `make layout` | draws the four blocks into `build/gds` |
| `make test` | what CI runs: the above, pytest, then `signoff run` on both configurations side by side, then prints `signoff/pending` |
| `make sweep` | the cell sizing sweep (outside CI); writes `sweep/results.md` and `sweep/sweep.png` |
| `make validate` | the solver settings against tighter tolerances (outside CI) |
| `make crossings` | each block's shortest benches at the crossings of the specification's ranges (outside CI) |

The tools are ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, KLayout
with its Python module, Magic and Netgen for extraction and LVS, Tcl,
Python 3 with pytest, and for `make sweep` gnuplot (Debian's gnuplot-nox).
`.ci/run` installs what it uses and stops with a message when a tool of the
machine is missing.

The CPU time of each bench in a whole sign-off follows, one ngspice thread a
run. Each figure was measured in the runs of section 3 on an 8-core machine,
several runs sharing it, so a run alone may be a little faster.

| Bench | Runs in a sign-off | CPU time a run | Total |
|---|---|---|---|
| qcrit, strike and leakage | 5 corners | 158 to 169 s for the three | 14 min |
| inversion | 1 | about 90 s | 1.5 min |
| supply | 1 | about 10 min | 10 min |
| write | 5 | 119 to 150 s | 11 min |
| access | 5 | 143 to 186 s | 14 min |
| bitline | 50 | 52 to 74 s (621 s for the 10 seeds at ss_cold) | about 52 min |
| pattern | 5 | 35.6 to 40.3 min (ss_cold) | 192 min |
| address | 6, five corners and 0.9 V at tt | 404 to 440 s | 43 min |
| fault decoder_alias | 1 address run at tt | about 430 s | 7 min |
| fault enable_swap | 5 write runs | 138 to 158 s | 12.5 min |
| signoff/layout.toml, whole | 1 | 175 s | 3 min |
| pytest | 1 | about 40 s | 0.7 min |

The sum is about 360 CPU-minutes, so the whole of CI needs at least 45
minutes on 8 cores, and the longest single run is the pattern at ss_cold.
Its cycle was shortened from 10 to 6 ns to bring that run under 50
CPU-minutes, as the design faults record explains. In the clean-clone CI
run of commit 9e3a08b, with every bench sharing the machine, the pattern
took 2653 to 3044 s of ngspice time, 50.7 minutes at ss_cold and 50.1 at
tt, so the limit of 50 CPU-minutes for one run is not met there. That run
took 73.8 minutes and 427 CPU-minutes, outside the 60-minute target.

## 7. Files

The folders hold the following.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file; array.tcl, periphery.tcl and row_decoder.tcl type out the regular netlists beside them |
| layout/ | the KLayout script of the drawn blocks and its picture |
| bench/ | ngspice decks of the benches; decks.tcl types out the macro and core decks |
| tools/ | qcrit.py, the Qcrit bisection driver, and layout_rules.py, the LU.b and wide-metal checks |
| tests/ | pytest cases, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| sweep/ | the cell sizing sweep and its results |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the design review table, the design failures met, and the crossing runs |
