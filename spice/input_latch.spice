* ==============================================================================
* input_latch.spice : static input latch, open while clk is low
* ==============================================================================
.subckt input_latch d clk q vdd vss

* local clock complement
xclk_n   clkb   clk    vss    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1   $ minimum, keeps the clk load small
xclk_p   clkb   clk    vdd    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1   $ minimum, loads only two enable gates

* input stage
xin_pi   in_p   d      vdd    vdd  sg13_lv_pmos w=0.40u l=0.13u ng=1   $ d to q speed, twice the NMOS
xin_pe   x      clk    in_p   vdd  sg13_lv_pmos w=0.40u l=0.13u ng=1   $ in series with xin_pi, same width
xin_ne   x      clkb   in_n   vss  sg13_lv_nmos w=0.20u l=0.13u ng=1   $ stacked pair, twice minimum
xin_ni   in_n   d      vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1   $ in series with xin_ne, same width

* output inverter
xout_n   q      x      vss    vss  sg13_lv_nmos w=0.50u l=0.13u ng=1   $ drives decoder and control inputs
xout_p   q      x      vdd    vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1   $ twice the NMOS for a balanced edge

* keeper
xkp_pi   kp_p   q      vdd    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1   $ minimum, only holds x while clk is high
xkp_pe   x      clkb   kp_p   vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1   $ minimum
xkp_ne   x      clk    kp_n   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1   $ minimum
xkp_ni   kp_n   q      vss    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1   $ minimum
.ends input_latch
