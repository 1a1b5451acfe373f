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
