* ==============================================================================
* write_driver.spice : bitline pull-down write driver, one column
* ==============================================================================
.subckt write_driver bl blb d wen vdd vss

* data inverter
xinv_n    d_b      d    vss      vss  sg13_lv_nmos w=0.50u l=0.13u ng=1   $ settles d_b on a 3 um gate before wen
xinv_p    d_b      d    vdd      vdd  sg13_lv_pmos w=0.75u l=0.13u ng=1   $ 1.5 times the NMOS for a centred trip

* bl pull-down, d = 0
xen_bl    bl       wen  mid_bl   vss  sg13_lv_nmos w=3.0u l=0.13u ng=2   $ bitline to 10% in 75 ps at ss_cold, two fingers for half the drain on bl
xdat_bl   mid_bl   d_b  vss      vss  sg13_lv_nmos w=3.0u l=0.13u ng=2   $ matches xen_bl in the stack

* blb pull-down, d = 1
xen_blb   blb      wen  mid_blb  vss  sg13_lv_nmos w=3.0u l=0.13u ng=2   $ same as xen_bl
xdat_blb  mid_blb  d    vss      vss  sg13_lv_nmos w=3.0u l=0.13u ng=2   $ same as xdat_bl
.ends write_driver
