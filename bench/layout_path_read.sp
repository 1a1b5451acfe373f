Duiret drawn critical path, read current of cell (15, 15)
* ==============================================================================
* layout_path_read.sp : read current of cell (15, 15) in duiret_path
* ==============================================================================
.include spice/duiret_path.spice

* ------------------------------------------------------------------------------
* Supply and bitlines
* ------------------------------------------------------------------------------
* Every bitline is held at vdd through 100 ohm. bl15 and blp have sources of
* their own, so their currents are those of cell (15, 15) and the plain cell.
vsup    vdd       0      {vdd}
vbls    bls       0      {vdd}
vbl15   bl15_src  0      {vdd}
vblp    blp_src   0      {vdd}
rbl0    bls       bl0    100
rbl1    bls       bl1    100
rbl2    bls       bl2    100
rbl3    bls       bl3    100
rbl4    bls       bl4    100
rbl5    bls       bl5    100
rbl6    bls       bl6    100
rbl7    bls       bl7    100
rbl8    bls       bl8    100
rbl9    bls       bl9    100
rbl10   bls       bl10   100
rbl11   bls       bl11   100
rbl12   bls       bl12   100
rbl13   bls       bl13   100
rbl14   bls       bl14   100
rbl15   bl15_src  bl15   100
rblb0   bls       blb0   100
rblb1   bls       blb1   100
rblb2   bls       blb2   100
rblb3   bls       blb3   100
rblb4   bls       blb4   100
rblb5   bls       blb5   100
rblb6   bls       blb6   100
rblb7   bls       blb7   100
rblb8   bls       blb8   100
rblb9   bls       blb9   100
rblb10  bls       blb10  100
rblb11  bls       blb11  100
rblb12  bls       blb12  100
rblb13  bls       blb13  100
rblb14  bls       blb14  100
rblb15  bls       blb15  100
rblp    blp_src   blp    100
rblbp   bls       blbp   100

* ------------------------------------------------------------------------------
* Row lines: row 15 selected, every other row held off
* ------------------------------------------------------------------------------
vwl15   wl15_src  0      pulse(0 {vdd} 200p 50p 50p 2n 4n)
vwlb15  wlb15_src 0      pulse({vdd} 0 200p 50p 50p 2n 4n)
rwl15   wl15_src  wl15   200
rwlb15  wlb15_src wlb15  200
rwl0    0         wl0    200
rwl1    0         wl1    200
rwl2    0         wl2    200
rwl3    0         wl3    200
rwl4    0         wl4    200
rwl5    0         wl5    200
rwl6    0         wl6    200
rwl7    0         wl7    200
rwl8    0         wl8    200
rwl9    0         wl9    200
rwl10   0         wl10   200
rwl11   0         wl11   200
rwl12   0         wl12   200
rwl13   0         wl13   200
rwl14   0         wl14   200
rwlb0   vdd       wlb0   200
rwlb1   vdd       wlb1   200
rwlb2   vdd       wlb2   200
rwlb3   vdd       wlb3   200
rwlb4   vdd       wlb4   200
rwlb5   vdd       wlb5   200
rwlb6   vdd       wlb6   200
rwlb7   vdd       wlb7   200
rwlb8   vdd       wlb8   200
rwlb9   vdd       wlb9   200
rwlb10  vdd       wlb10  200
rwlb11  vdd       wlb11  200
rwlb12  vdd       wlb12  200
rwlb13  vdd       wlb13  200
rwlb14  vdd       wlb14  200

xcore
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0
+ blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14
+ blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13
+ wlb14 wlb15 blp blbp qh qbh qp qbp vdd 0 duiret_path

* ------------------------------------------------------------------------------
* Stored state of the two probed cells: q low
* ------------------------------------------------------------------------------
.ic v(qh)=0 v(qbh)={vdd} v(qp)=0 v(qbp)={vdd}

.control
set num_threads=1
save v(qh) v(qbh) v(qp) v(qbp) v(vdd) i(vbl15) i(vblp)
tran 5p 1.5n

* Both cells must keep their state through the read
meas tran qh_end  find v(qh)  at=1.4n
meas tran qbh_end find v(qbh) at=1.4n
meas tran qp_end  find v(qp)  at=1.4n
meas tran qbp_end find v(qbp) at=1.4n
meas tran ibl15 avg i(vbl15) from=1n to=1.4n
meas tran iblp  avg i(vblp)  from=1n to=1.4n
let supply = v(vdd)[0]
let read_ua = -ibl15*1e6
let plain_read_ua = -iblp*1e6
let held = (qh_end lt 0.25*supply) and (qbh_end gt 0.75*supply)
let held = held and (qp_end lt 0.25*supply) and (qbp_end gt 0.75*supply)
if held
  echo "read_ua = $&read_ua"
  echo "plain_read_ua = $&plain_read_ua"
else
  echo "layout_path_read: a probed cell lost its state, no figure"
end
.endc
.end
