The sizes of duiret_cell.spice were chosen from this sweep and from a first
run over eleven points (`tclsh sweep/sweep.tcl 3 sweep/explore.tcl`, results
in build/sweep/explore, made before the row carried the drawn wire). The
enables conduct in hold and have no off-state path of their own, so widening
them adds restoring current and node capacitance at almost no leakage. The
inputs set the added leakage through their off current, so they stay narrow.
A longer NMOS input raises the hold leakage in this kit (1.95 at 0.18 um),
while a longer PMOS input lowers it at ff_hot, which is why only the PMOS
input is long.

The hardened cell beats the 6T cell upsized to its own ff_hot leakage at
every corner and both supplies, by the gains given above. Its smallest gain
is at ss_cold and 0.8 V, where the tri-states' restoring current falls most
with the supply. The first landing's sizes (point landed) win by 5 to 9% at
1.08 V and by at most 6% at 0.8 V, and lose at ss_cold, 0.8 V.

The schematic target of 1.2 for the write ratio is not met at ff_hot and
fs_hot. The PMOS enable on WL keeps driving the written node's partner high
until WL is within a PMOS threshold of the supply, and the enable drains
load both storage nodes, so every size that raises Qcrit also slows the
write. A slower WL edge lowers the ratio, because the write starts before
the WL 50% point from which it is timed. The row decoder keeps its 3.2 um
WL PMOS, which on the drawn row wire gives a 169 to 317 ps edge and the
ratios in the 3.2 um column. A 2.0 um PMOS gains only 0.02 to 0.03 for an
edge half as slow again, which would also delay every access. Point
ne50_pe30 gains another 5% of Qcrit at the same leakage but writes 0.013
slower at ff_hot, which the extracted cell, at 1.263 on the critical path,
cannot spare under the limit of 1.3. An early row line for the PMOS enables
would free the write, but it adds a port to the cell and was not taken.
