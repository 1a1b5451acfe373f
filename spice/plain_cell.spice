* ==============================================================================
* plain_cell.spice : plain 6T comparison cell, hardened core sizes
* ==============================================================================
.subckt plain_cell bl blb wl q qb vdd vss

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
xpd_q    q      qb   vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1   $ as in duiret_cell
xpd_qb   qb     q    vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1
xpu_q    q      qb   vdd    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1   $ as in duiret_cell
xpu_qb   qb     q    vdd    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
xpg_q    bl     wl   q      vss  sg13_lv_nmos w=0.20u l=0.13u ng=1   $ as in duiret_cell
xpg_qb   blb    wl   qb     vss  sg13_lv_nmos w=0.20u l=0.13u ng=1
.ends plain_cell
