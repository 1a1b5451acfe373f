Duiret cell write time on a decoder-driven row
* ==============================================================================
* write_cell.sp : write time of one row, hardened against plain
* ==============================================================================
.include spice/duiret_cell.spice
.include spice/plain_cell.spice
.include spice/write_driver.spice
.include spice/row_decoder.spice
.param wl_wp=3.2u

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
va0   a0    0 0
va1   a1    0 0
va2   a2    0 0
va3   a3    0 0
vwlen wlen  0 pwl(0 0 1n 0 1.05n {vdd})
vwen  wen_s 0 pwl(0 0 0.5n 0 0.55n {vdd})
vd    d_s   0 {vdd}
rwen  wen_s wen 100
rd    d_s   d   100

* ------------------------------------------------------------------------------
* Row 0 from the decoder
* ------------------------------------------------------------------------------
* The row carries the macro's 17 cells, 16 hardened and the plain one, and
* the wire of the drawn row (78.7 fF on WL, 49.9 fF on WLB, from the
* extracted core). Only the last WL stage is swept.
xdecoder a0 a1 a2 a3 wlen
+ wl    wl1  wl2  wl3  wl4  wl5  wl6  wl7  wl8  wl9  wl10 wl11 wl12 wl13 wl14 wl15
+ wlb   wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15
+ vdd 0 row_decoder wl_wp={wl_wp}
cw_wl   wl  0 78.7f
cw_wlb  wlb 0 49.9f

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

* other cells of the row, each on precharged bitlines
vbl   bl_idle 0 {vdd}
xrow1  bl_idle bl_idle wl wlb q1  qb1  vdd 0 duiret_cell
xrow2  bl_idle bl_idle wl wlb q2  qb2  vdd 0 duiret_cell
xrow3  bl_idle bl_idle wl wlb q3  qb3  vdd 0 duiret_cell
xrow4  bl_idle bl_idle wl wlb q4  qb4  vdd 0 duiret_cell
xrow5  bl_idle bl_idle wl wlb q5  qb5  vdd 0 duiret_cell
xrow6  bl_idle bl_idle wl wlb q6  qb6  vdd 0 duiret_cell
xrow7  bl_idle bl_idle wl wlb q7  qb7  vdd 0 duiret_cell
xrow8  bl_idle bl_idle wl wlb q8  qb8  vdd 0 duiret_cell
xrow9  bl_idle bl_idle wl wlb q9  qb9  vdd 0 duiret_cell
xrow10 bl_idle bl_idle wl wlb q10 qb10 vdd 0 duiret_cell
xrow11 bl_idle bl_idle wl wlb q11 qb11 vdd 0 duiret_cell
xrow12 bl_idle bl_idle wl wlb q12 qb12 vdd 0 duiret_cell
xrow13 bl_idle bl_idle wl wlb q13 qb13 vdd 0 duiret_cell
xrow14 bl_idle bl_idle wl wlb q14 qb14 vdd 0 duiret_cell
xrow15 bl_idle bl_idle wl wlb q15 qb15 vdd 0 duiret_cell

.ic v(qh)=0 v(qbh)={vdd} v(qp)=0 v(qbp)={vdd}
.ic v(blh)={vdd} v(blbh)={vdd} v(blp)={vdd} v(blbp)={vdd}
.ic v(wl)=0 v(wlb)={vdd}
.ic v(q1)=0 v(qb1)={vdd} v(q2)=0 v(qb2)={vdd} v(q3)=0 v(qb3)={vdd}
.ic v(q4)=0 v(qb4)={vdd} v(q5)=0 v(qb5)={vdd} v(q6)=0 v(qb6)={vdd}
.ic v(q7)=0 v(qb7)={vdd} v(q8)=0 v(qb8)={vdd} v(q9)=0 v(qb9)={vdd}
.ic v(q10)=0 v(qb10)={vdd} v(q11)=0 v(qb11)={vdd} v(q12)=0 v(qb12)={vdd}
.ic v(q13)=0 v(qb13)={vdd} v(q14)=0 v(qb14)={vdd} v(q15)=0 v(qb15)={vdd}

.control
set num_threads=1
save v(vdd) v(wl) v(wlb) v(wlen) v(qh) v(qbh) v(qp) v(qbp)
tran 2p 4n

* WL edge and WLB lead
let half = v(vdd)[0]/2
let low  = v(vdd)[0]*0.1
let high = v(vdd)[0]*0.9
meas tran wlen_rise when v(wlen)=$&half rise=1
meas tran wl_rise when v(wl)=$&half rise=1 td=1n
meas tran wl_low when v(wl)=$&low rise=1 td=1n
meas tran wl_high when v(wl)=$&high rise=1 td=1n
meas tran wlb_fall when v(wlb)=$&half fall=1 td=1n

* flips
meas tran hard_flip when v(qh)=v(qbh) cross=1 td=1n
meas tran plain_flip when v(qp)=v(qbp) cross=1 td=1n
let edge_ps  = (wl_high - wl_low)*1e12
let lead_ps  = (wl_rise - wlb_fall)*1e12
let delay_ps = (wl_rise - wlen_rise)*1e12
let hard_ps  = (hard_flip - wl_rise)*1e12
let plain_ps = (plain_flip - wl_rise)*1e12
let ratio    = hard_ps/plain_ps
echo "edge_ps = $&edge_ps"
echo "lead_ps = $&lead_ps"
echo "delay_ps = $&delay_ps"
echo "hard_ps = $&hard_ps"
echo "plain_ps = $&plain_ps"
echo "ratio = $&ratio"
.endc
.end
