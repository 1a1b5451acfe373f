* ==============================================================================
* precharge.spice : bitline precharge and equaliser, one column
* ==============================================================================
.subckt precharge bl blb pre_b vdd vss

* pull-ups
xpu_bl   bl   pre_b  vdd  vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1   $ full swing back within 10 mV in 0.44 ns at fs_hot, the slowest
xpu_blb  blb  pre_b  vdd  vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1   $ same as xpu_bl

* equaliser
xeq      bl   pre_b  blb  vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1   $ sets the pair within 10 mV while the pull-ups finish
.ends precharge
