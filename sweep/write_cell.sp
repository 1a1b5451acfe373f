Duiret cell write time against WL edge
* ==============================================================================
* write_cell.sp : cell-level write time, hardened against plain
* ==============================================================================
.include spice/duiret_cell.spice
.include spice/plain_cell.spice
.include spice/write_driver.spice
.param edge=60p

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* WLB falls 100 ps ahead of WL, as the decoder's extra stage gives it. The
* ramp is the 10 to 90% edge stretched to the full swing.
vdd   vdd   0 {vdd}
vwl   wl_s  0 pwl(0 0 1n 0 {1n+edge/0.8} {vdd})
vwlb  wlb_s 0 pwl(0 {vdd} 0.9n {vdd} {0.9n+edge/0.8} 0)
vwen  wen_s 0 pwl(0 0 0.5n 0 0.55n {vdd})
vd    d_s   0 {vdd}
rwl   wl_s  wl  100
rwlb  wlb_s wlb 100
rwen  wen_s wen 100
rd    d_s   d   100

* ------------------------------------------------------------------------------
* Cells on 16-cell bitlines
* ------------------------------------------------------------------------------
* About 0.3 fF of access drain for each of 15 unselected cells and 5 fF of
* wire on each bitline, lumped.
xhard  blh blbh wl wlb qh qbh vdd 0 duiret_cell
xplain blp blbp wl qp qbp vdd 0 plain_cell
xdrive_hard  blh blbh d wen vdd 0 write_driver
xdrive_plain blp blbp d wen vdd 0 write_driver
cw_blh  blh  0 10f
cw_blbh blbh 0 10f
cw_blp  blp  0 10f
cw_blbp blbp 0 10f
.ic v(qh)=0 v(qbh)={vdd} v(qp)=0 v(qbp)={vdd}
.ic v(blh)={vdd} v(blbh)={vdd} v(blp)={vdd} v(blbp)={vdd}

.control
set num_threads=1
save v(vdd) v(wl) v(qh) v(qbh) v(qp) v(qbp)
tran 2p 4n
let half = v(vdd)[0]/2
meas tran wl_rise when v(wl)=$&half rise=1
meas tran hard_flip when v(qh)=v(qbh) cross=1
meas tran plain_flip when v(qp)=v(qbp) cross=1
let hard_ps = (hard_flip - wl_rise)*1e12
let plain_ps = (plain_flip - wl_rise)*1e12
let ratio = hard_ps/plain_ps
echo "hard_ps = $&hard_ps"
echo "plain_ps = $&plain_ps"
echo "ratio = $&ratio"
.endc
.end
