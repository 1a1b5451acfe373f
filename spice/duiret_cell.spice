* ==============================================================================
* duiret_cell.spice : hardened 14T bit cell, 6T core plus tri-states
* ==============================================================================
.subckt duiret_cell bl blb wl wlb q qb vdd vss

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
xpd_q    q      qb   vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1   $ cell ratio 2 against the access device
xpd_qb   qb     q    vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1
xpu_q    q      qb   vdd    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1   $ minimum, pull-up ratio 0.75 for writability
xpu_qb   qb     q    vdd    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
xpg_q    bl     wl   q      vss  sg13_lv_nmos w=0.20u l=0.13u ng=1   $ read current against read stability
xpg_qb   blb    wl   qb     vss  sg13_lv_nmos w=0.20u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Tri-state q to qb
* ------------------------------------------------------------------------------
* NMOS 0.22 um keeps the Qcrit ratio at 1.08 V 8% above its limit at every
* swept corner. A wider PMOS half adds leakage at ff_hot and fights the write
* while WL rises, so it stays at minimum. Lengths are minimum because the write
* sees every gate on the node.
xtpi_qb  pi_qb  q    vdd    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1   $ input, minimum
xtpe_qb  qb     wl   pi_qb  vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1   $ enable on WL, next to the node
xtne_qb  qb     wlb  ni_qb  vss  sg13_lv_nmos w=0.22u l=0.13u ng=1   $ enable on WLB, next to the node
xtni_qb  ni_qb  q    vss    vss  sg13_lv_nmos w=0.22u l=0.13u ng=1   $ input, restoring current in hold

* ------------------------------------------------------------------------------
* Tri-state qb to q
* ------------------------------------------------------------------------------
xtpi_q   pi_q   qb   vdd    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
xtpe_q   q      wl   pi_q   vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
xtne_q   q      wlb  ni_q   vss  sg13_lv_nmos w=0.22u l=0.13u ng=1
xtni_q   ni_q   qb   vss    vss  sg13_lv_nmos w=0.22u l=0.13u ng=1
.ends duiret_cell
