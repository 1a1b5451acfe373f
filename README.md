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
drivers pull one bitline of each column low during a pulse timed from CLK.
While CLK is low the bitlines are precharged.

## 2. Results

The table gives each row of the specification with its figure at the typical
corner (tt, 1.2 V, 25 C) and at the worst of the five corners. Every figure
comes from the schematic, because no layout is drawn yet, and was made by
`signoff run signoff/duiret.toml` (bench named in the last column). Rows that
the specification judges on the extracted layout are therefore still open.

| Row | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| Qcrit ratio, hold at 1.08 V | at least 1.6 | 1.727 | 1.698 (ss_cold) | qcrit |
| Qcrit ratio, retention at 0.8 V | at least 1.3 | 1.659 | 1.598 (ss_cold) | qcrit |
| Strike at 1.26 times the plain Qcrit, plain flips of 4 | at least 1 | 4 | 4 at every corner | strike |
| Same strike, hardened flips of 4 | at most 0 | 0 | 0 at every corner | strike |
| Supply below which Qcrit rises with temperature | reported | 1.056 V | tt only | inversion |
| Write time ratio, WL rise to flip | at most 1.3 | 1.208 | 1.263 (fs_hot) | write |
| Clock to valid data | at most 5 ns | 0.995 ns | 1.621 ns (ss_cold) | access |
| Bitline split at SAE, least of 10 seeds | at least 100 mV | 339.9 mV | 224.2 mV (sf_cold) | bitline |
| Hold leakage ratio at 0.8 V | at most 1.8 | | 1.578 (ff_hot) | leakage |
| Hold leakage ratio at 1.32 V | reported | | 1.562 (ff_hot) | leakage |
| Supply current, 50 MHz write and read | at most 170 uA | 94.9 uA | tt only | supply |
| Pattern, bits correct of 512 | 512 | 512 | 488 (sf_cold, write disturb), ss_cold stopped | pattern |
| Pattern at 0.9 V (stretch) | 512 | stopped | tt only | pattern |

The write times at tt are 92.2 ps for the hardened cell and 76.3 ps for the
plain cell, and 111.8 ps against 88.5 ps at fs_hot. The cell sizes were
chosen from the sizing sweep in `sweep/results.md` (schematic cells, made by
`make sweep`), whose equal-width points are plotted below.

![Cell sizing sweep](sweep/sweep.png)

Rows not met at every corner, and every part not built yet (the model, the
self-test logic and its flow, the drawn core and the planted faults), are
listed with their figures or reasons in `signoff/pending`, which CI prints.

## 3. Ports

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

Inputs must be stable across the rising edge of CLK. For retention, CLK and
CE are held low and the supply is ramped between 1.2 V and 0.8 V only while
CLK is low. Macro-level setup and hold times are not characterised yet.

## 4. Verification

`signoff` is a tool the project needs: it runs the benches at the corners of
the specification and holds each figure to its limit. Only a run whose last
line is SIGNOFF PASS is signed off. Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make` | regenerates the generated netlists and decks, runs every bench at the typical corner and prints the table |
| `make test` | what CI runs: pytest, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make sweep` | the cell sizing sweep (outside CI, about 6 CPU-minutes); writes `sweep/results.md` and `sweep/sweep.png` |

The tools are ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Tcl,
Python 3 with pytest, and for `make sweep` gnuplot (Debian's gnuplot-nox).
`.ci/run` installs what it uses and stops with a message when a tool of the
machine is missing.

The CPU time of each bench in the whole run follows, one ngspice thread a
run, measured on an 8-core machine where the whole run took 32 minutes.
A cycle of the macro netlist (about 4,300 transistors) costs about 23
CPU-seconds.

| Bench | Runs | CPU time a run | Total |
|---|---|---|---|
| qcrit | 10 | 6 to 12 s | 1.5 min |
| strike | 5 | 110 to 135 s | about 10 min |
| inversion | 1 | 128 s | 2.1 min |
| write | 5 | 50 to 57 s | 4.5 min |
| access | 5 | 48 to 49 s | 4.0 min |
| bitline | 50 | 24 to 55 s | 22.7 min |
| leakage | 1 | 1 s | 0.0 min |
| supply | 1 | 156 s | 2.6 min |
| pattern | 6 | 25.5 min (tt) | about 125 min with every corner complete |
| pytest | 1 | about 20 s | 0.3 min |

The whole of CI (`bash .ci/run` in a clean clone) took 151 CPU-minutes and
31 minutes on 8 cores, inside the budget of 200 CPU-minutes. Two pattern
runs stop early, so with every corner complete the total would be about 175.
The pattern runs are the long ones, so a 2-core machine takes about 90
minutes.

## 5. Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file; array.tcl, periphery.tcl and row_decoder.tcl type out the regular netlists beside them |
| bench/ | ngspice decks of the benches; decks.tcl types out the macro and core decks |
| tools/ | qcrit.py, the Qcrit bisection driver |
| tests/ | pytest cases of the Qcrit driver, with their inputs in tests/cases/ |
| sweep/ | the cell sizing sweep and its results |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the design failures met |
