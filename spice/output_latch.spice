* ==============================================================================
* output_latch.spice : static output data latch, one column
* ==============================================================================
.subckt output_latch in inb ole q vdd vss

* enable and inb inverters
xole_n   ole_b  ole    vss  vss  sg13_lv_nmos w=0.50u l=0.13u ng=1   $ one enable gate
xole_p   ole_b  ole    vdd  vdd  sg13_lv_pmos w=0.75u l=0.13u ng=1   $ 1.5 times the NMOS
xinb_n   inb_n  inb    vss  vss  sg13_lv_nmos w=0.60u l=0.13u ng=1   $ with xinb_p, the gate width of xinp_in on in
xinb_p   inb_n  inb    vdd  vdd  sg13_lv_pmos w=0.90u l=0.13u ng=1   $ 1.5 times the NMOS

* input stage, on while ole is high
* x_b is set only by the input that has fallen. With in and inb both high
* (sense amplifier precharged or not yet resolved) both stacks are off, so
* q holds and an early ole cannot glitch it.
xinp_in  pin    in     vdd  vdd  sg13_lv_pmos w=1.50u l=0.13u ng=1   $ two in series, q falls 0.26 ns after ole at ss_cold
xinp_en  x_b    ole_b  pin  vdd  sg13_lv_pmos w=1.50u l=0.13u ng=1   $ same as xinp_in
xinn_en  x_b    ole    nin  vss  sg13_lv_nmos w=0.80u l=0.13u ng=1   $ two in series, driven by ole directly
xinn_in  nin    inb_n  vss  vss  sg13_lv_nmos w=0.80u l=0.13u ng=1   $ same as xinn_en

* output inverter
xq_n     q      x_b    vss  vss  sg13_lv_nmos w=1.20u l=0.13u ng=1   $ a kit inverter and 10 fF of load
xq_p     q      x_b    vdd  vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1   $ 1.5 times the NMOS

* keeper
xkeep_p  x_b    q      vdd  vdd  sg13_lv_pmos w=0.15u l=0.26u ng=1   $ double length, weak against the input stacks
xkeep_n  x_b    q      vss  vss  sg13_lv_nmos w=0.15u l=0.26u ng=1   $ double length, weak against the input stacks
.ends output_latch
