The sizes of duiret_cell.spice were chosen from this sweep and from a first
run over eleven points (`tclsh sweep/sweep.tcl 3 sweep/explore.tcl`, results
in build/sweep/explore). The enables conduct in hold and have no off-state
path of their own, so widening them adds restoring current and node
capacitance at almost no leakage. The inputs set the added leakage through
their off current, so they stay narrow. A longer NMOS input raises the hold
leakage in this kit (1.95 at 0.18 um), while a longer PMOS input lowers it at
ff_hot, which is why only the PMOS input is long.

The hardened cell now beats the 6T cell upsized to its own ff_hot leakage at
every corner and both supplies, by the gains given above. The first landing's
sizes (point landed) win by 5 to 9% at 1.08 V and by at most 6% at 0.8 V,
and lose at ss_cold, 0.8 V.

The write ratio target of 1.2 is not met, and no swept point meets it while
beating the upsized 6T. The PMOS enable on WL keeps driving the written
node's partner high until WL is within a PMOS threshold of the supply, and
the enable drains load both storage nodes, so every size that raises Qcrit
also slows the write. A slower WL edge lowers the ratio, because the write
starts before the WL 50% point from which it is timed. With the 3.2 um WL
PMOS of the first landing, the chosen sizes give 1.342 at ff_hot, above the
locked 1.3, so the row decoder's WL PMOS is now 1.0 um, which gives 1.258 at
ff_hot. A 0.7 um PMOS gains only 0.02 more for a WL edge a third slower. The
first landing's sizes meet 1.2 only with the 0.7 um PMOS (1.194 at ff_hot),
where they lose on Qcrit. The upsized 6T itself has a write ratio of 1.06 to
1.13. What is left is an early row line for the PMOS enables, which adds a
port to the cell and has to be decided before the ports are drawn.
