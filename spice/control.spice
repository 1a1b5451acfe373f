* ==============================================================================
* control.spice : access timing from clk, ce and we
* ==============================================================================
.subckt control clk ce we pre_b wlen wen sae ole vdd vss

* ------------------------------------------------------------------------------
* Enable and precharge
* ------------------------------------------------------------------------------
xen_na   en_b   clk    en_s   vss  sg13_lv_nmos w=0.80u l=0.13u ng=1   $ stack of two, first gate after clk
xen_nb   en_s   ce     vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1   $ stack of two
xen_pa   en_b   clk    vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1   $ parallel pull-up
xen_pb   en_b   ce     vdd    vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1   $ parallel pull-up
xen_n    en     en_b   vss    vss  sg13_lv_nmos w=0.50u l=0.13u ng=1   $ drives the precharge buffer only
xen_p    en     en_b   vdd    vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1   $ twice the NMOS

xpre1_n  pre_m  en     vss    vss  sg13_lv_nmos w=1.50u l=0.13u ng=1   $ taper towards the output stage
xpre1_p  pre_m  en     vdd    vdd  sg13_lv_pmos w=3.00u l=0.13u ng=1   $ twice the NMOS
xpre2_n  pre_b  pre_m  vss    vss  sg13_lv_nmos w=4.50u l=0.13u ng=1   $ 22 um of precharge gate on 17 columns plus wire
xpre2_p  pre_b  pre_m  vdd    vdd  sg13_lv_pmos w=9.00u l=0.13u ng=1   $ twice the NMOS, oversized so precharge ends well ahead of WL

* ------------------------------------------------------------------------------
* Read and write select
* ------------------------------------------------------------------------------
xweb_n   we_b   we     vss    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1   $ minimum, one NOR input
xweb_p   we_b   we     vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1   $ twice the NMOS

xrd_pa   rd_s   en_b   vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1   $ stack of two
xrd_pb   rd     we     rd_s   vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1   $ stack of two
xrd_na   rd     en_b   vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1   $ parallel pull-down
xrd_nb   rd     we     vss    vss  sg13_lv_nmos w=0.20u l=0.13u ng=1   $ parallel pull-down

xwr_pa   wr_s   en_b   vdd    vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1   $ stack of two, drives the wen gate and write delay
xwr_pb   wr     we_b   wr_s   vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1   $ stack of two
xwr_na   wr     en_b   vss    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1   $ parallel pull-down
xwr_nb   wr     we_b   vss    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1   $ parallel pull-down

* ------------------------------------------------------------------------------
* Write enable
* ------------------------------------------------------------------------------
* wen is a pulse that ends when the write delay runs out, two gates after
* wend_b falls and a few gates before WL falls. The bitline left at 0 V holds
* the written node while WL falls, and the precharge starts only at clk fall.
xwen1_na wen_m  wr     wen_s  vss  sg13_lv_nmos w=2.40u l=0.13u ng=1   $ stack of two, fanout six into the output stage
xwen1_nb wen_s  wend_b vss    vss  sg13_lv_nmos w=2.40u l=0.13u ng=1   $ stack of two, end of the write pulse
xwen1_pa wen_m  wr     vdd    vdd  sg13_lv_pmos w=2.40u l=0.13u ng=1   $ parallel pull-up
xwen1_pb wen_m  wend_b vdd    vdd  sg13_lv_pmos w=2.40u l=0.13u ng=1   $ parallel pull-up
xwen2_n  wen    wen_m  vss    vss  sg13_lv_nmos w=8.00u l=0.13u ng=1   $ 102 um of write driver gate on 17 columns plus wire
xwen2_p  wen    wen_m  vdd    vdd  sg13_lv_pmos w=16.0u l=0.13u ng=1   $ twice the NMOS

* ------------------------------------------------------------------------------
* Sense delay
* ------------------------------------------------------------------------------
* The stages are twice minimum length because the drawn wordline, with 79 fF
* of wire, reaches mid-rail about 600 ps after clk at tt. With minimum-length
* stages SAE fired as WL crossed mid-rail; the long stages add about 320 ps.
* The last two stages were added because a row holding 0x0000 at ss_cold,
* where every bitline pair sees its neighbour fall, split only 81 mV at
* sense enable. The count must stay even, and the last stage feeds xsae0_nb
* and xsae0_pb.
xsd1_n   sd1    rd     vss    vss  sg13_lv_nmos w=0.15u l=0.26u ng=1   $ delay stage
xsd1_p   sd1    rd     vdd    vdd  sg13_lv_pmos w=0.30u l=0.26u ng=1   $ twice the NMOS
xsd2_n   sd2    sd1    vss    vss  sg13_lv_nmos w=0.15u l=0.26u ng=1   $ delay stage
xsd2_p   sd2    sd1    vdd    vdd  sg13_lv_pmos w=0.30u l=0.26u ng=1   $ twice the NMOS
xsd3_n   sd3    sd2    vss    vss  sg13_lv_nmos w=0.15u l=0.26u ng=1   $ delay stage
xsd3_p   sd3    sd2    vdd    vdd  sg13_lv_pmos w=0.30u l=0.26u ng=1   $ twice the NMOS
xsd4_n   sd4    sd3    vss    vss  sg13_lv_nmos w=0.15u l=0.26u ng=1   $ delay stage
xsd4_p   sd4    sd3    vdd    vdd  sg13_lv_pmos w=0.30u l=0.26u ng=1   $ twice the NMOS
xsd5_n   sd5    sd4    vss    vss  sg13_lv_nmos w=0.15u l=0.26u ng=1   $ delay stage
xsd5_p   sd5    sd4    vdd    vdd  sg13_lv_pmos w=0.30u l=0.26u ng=1   $ twice the NMOS
xsd6_n   sd6    sd5    vss    vss  sg13_lv_nmos w=0.15u l=0.26u ng=1   $ delay stage
xsd6_p   sd6    sd5    vdd    vdd  sg13_lv_pmos w=0.30u l=0.26u ng=1   $ twice the NMOS
xsd7_n   sd7    sd6    vss    vss  sg13_lv_nmos w=0.15u l=0.26u ng=1   $ delay stage
xsd7_p   sd7    sd6    vdd    vdd  sg13_lv_pmos w=0.30u l=0.26u ng=1   $ twice the NMOS
xsd8_n   sd8    sd7    vss    vss  sg13_lv_nmos w=0.15u l=0.26u ng=1   $ delay stage
xsd8_p   sd8    sd7    vdd    vdd  sg13_lv_pmos w=0.30u l=0.26u ng=1   $ twice the NMOS
xsd9_n   sd9    sd8    vss    vss  sg13_lv_nmos w=0.15u l=0.26u ng=1   $ delay stage
xsd9_p   sd9    sd8    vdd    vdd  sg13_lv_pmos w=0.30u l=0.26u ng=1   $ twice the NMOS
xsd10_n  sd10   sd9    vss    vss  sg13_lv_nmos w=0.15u l=0.26u ng=1   $ delay stage
xsd10_p  sd10   sd9    vdd    vdd  sg13_lv_pmos w=0.30u l=0.26u ng=1   $ twice the NMOS
xsd11_n  sd11   sd10   vss    vss  sg13_lv_nmos w=0.15u l=0.26u ng=1   $ delay stage
xsd11_p  sd11   sd10   vdd    vdd  sg13_lv_pmos w=0.30u l=0.26u ng=1   $ twice the NMOS
xsd12_n  sd12   sd11   vss    vss  sg13_lv_nmos w=0.15u l=0.26u ng=1   $ delay stage
xsd12_p  sd12   sd11   vdd    vdd  sg13_lv_pmos w=0.30u l=0.26u ng=1   $ twice the NMOS

* ------------------------------------------------------------------------------
* Sense enable
* ------------------------------------------------------------------------------
* The undelayed rd input drops sae as soon as clk falls.
xsae0_na sae_s0 rd     sae_x  vss  sg13_lv_nmos w=0.40u l=0.13u ng=1   $ stack of two
xsae0_nb sae_x  sd12   vss    vss  sg13_lv_nmos w=0.40u l=0.13u ng=1   $ stack of two, end of the sense delay
xsae0_pa sae_s0 rd     vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1   $ parallel pull-up
xsae0_pb sae_s0 sd12   vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1   $ parallel pull-up
xsae1_n  sae_s1 sae_s0 vss    vss  sg13_lv_nmos w=0.50u l=0.13u ng=1   $ first of three tapered stages
xsae1_p  sae_s1 sae_s0 vdd    vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1   $ twice the NMOS
xsae2_n  sae_s2 sae_s1 vss    vss  sg13_lv_nmos w=1.50u l=0.13u ng=1   $ fanout three
xsae2_p  sae_s2 sae_s1 vdd    vdd  sg13_lv_pmos w=3.00u l=0.13u ng=1   $ twice the NMOS
xsae3_n  sae    sae_s2 vss    vss  sg13_lv_nmos w=5.00u l=0.13u ng=1   $ 56 um of sense amplifier gate plus wire
xsae3_p  sae    sae_s2 vdd    vdd  sg13_lv_pmos w=10.0u l=0.13u ng=1   $ sharp sae rise

* ------------------------------------------------------------------------------
* Write pulse delay
* ------------------------------------------------------------------------------
* Two long-channel stages end the write about 0.4 ns after the hardened cell
* flips at ss_cold, so the high phase of a 6 ns cycle holds the whole write
* pulse. Each stage adds about 0.45 ns at tt. The count must stay even.
xwd1_n   wd1    wr     vss    vss  sg13_lv_nmos w=0.15u l=1.10u ng=1   $ long channel, delay stage
xwd1_p   wd1    wr     vdd    vdd  sg13_lv_pmos w=0.30u l=1.10u ng=1   $ long channel, twice the NMOS
xwd2_n   wd2    wd1    vss    vss  sg13_lv_nmos w=0.15u l=1.10u ng=1   $ long channel, delay stage
xwd2_p   wd2    wd1    vdd    vdd  sg13_lv_pmos w=0.30u l=1.10u ng=1   $ long channel, twice the NMOS

xwend_na wend_b wr     wend_s vss  sg13_lv_nmos w=0.80u l=0.13u ng=1   $ stack of two, drives the wen gate as well
xwend_nb wend_s wd2    vss    vss  sg13_lv_nmos w=0.80u l=0.13u ng=1   $ stack of two, end of the write delay
xwend_pa wend_b wr     vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1   $ parallel pull-up
xwend_pb wend_b wd2    vdd    vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1   $ parallel pull-up

* ------------------------------------------------------------------------------
* Wordline enable
* ------------------------------------------------------------------------------
* en_b enters the NOR directly, so wlen falls at clk fall before the stop
* term clears, and no second pulse can start.
xstop_na stop   sae_s0 stop_s vss  sg13_lv_nmos w=0.30u l=0.13u ng=1   $ stack of two
xstop_nb stop_s wend_b vss    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1   $ stack of two
xstop_pa stop   sae_s0 vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1   $ parallel pull-up
xstop_pb stop   wend_b vdd    vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1   $ parallel pull-up

xwlp_pa  wlp_s  en_b   vdd    vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1   $ stack of two, rise starts the wordline
xwlp_pb  wlp    stop   wlp_s  vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1   $ stack of two
xwlp_na  wlp    en_b   vss    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1   $ parallel pull-down
xwlp_nb  wlp    stop   vss    vss  sg13_lv_nmos w=0.30u l=0.13u ng=1   $ parallel pull-down

xwlen1_n wlen_m wlp    vss    vss  sg13_lv_nmos w=0.50u l=0.13u ng=1   $ taper towards the output stage
xwlen1_p wlen_m wlp    vdd    vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1   $ twice the NMOS
xwlen2_n wlen   wlen_m vss    vss  sg13_lv_nmos w=2.00u l=0.13u ng=1   $ 16 NAND3 inputs plus wire
xwlen2_p wlen   wlen_m vdd    vdd  sg13_lv_pmos w=4.00u l=0.13u ng=1   $ twice the NMOS

* ------------------------------------------------------------------------------
* Output latch enable
* ------------------------------------------------------------------------------
* ole is gated by clk directly, so it falls four gates ahead of sae.
xole1_na ole_b  clk    ole_s  vss  sg13_lv_nmos w=1.20u l=0.13u ng=1   $ stack of two, clk at the output
xole1_nb ole_s  sae    vss    vss  sg13_lv_nmos w=1.20u l=0.13u ng=1   $ stack of two, two gates after sae
xole1_pa ole_b  clk    vdd    vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1   $ parallel pull-up, fast ole fall
xole1_pb ole_b  sae    vdd    vdd  sg13_lv_pmos w=1.20u l=0.13u ng=1   $ parallel pull-up
xole2_n  ole    ole_b  vss    vss  sg13_lv_nmos w=3.00u l=0.13u ng=1   $ 33 um of output latch gate plus wire
xole2_p  ole    ole_b  vdd    vdd  sg13_lv_pmos w=6.00u l=0.13u ng=1   $ twice the NMOS
.ends control
