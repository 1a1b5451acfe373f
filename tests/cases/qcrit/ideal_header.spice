* ==============================================================================
* ideal_header.spice : kit-free header for the qcrit tests
* ==============================================================================
.temp 25
.param vdd=1.0
.param vret=0.8
.option seed=1
