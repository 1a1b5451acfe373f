Duiret drawn plain cell, read current
* ==============================================================================
* layout_plain_read.sp : read current of the drawn plain_cell
* ==============================================================================
.include spice/plain_cell.spice

* ------------------------------------------------------------------------------
* Supply, bitlines and row lines
* ------------------------------------------------------------------------------
* Bitlines are held at vdd through 100 ohm, so the current in vbl is the
* current that the cell sinks from bl while WL is high.
vsup   vdd      0     {vdd}
vbl    bl_src   0     {vdd}
vblb   blb_src  0     {vdd}
rbl    bl_src   bl    100
rblb   blb_src  blb   100
vwl    wl_src   0     pulse(0 {vdd} 200p 50p 50p 2n 4n)
rwl    wl_src   wl    200

xdut bl blb wl q qb vdd 0 plain_cell

* ------------------------------------------------------------------------------
* Stored state: q low, so bl discharges through the access and pull-down
* ------------------------------------------------------------------------------
.ic v(q)=0 v(qb)={vdd}

.control
set num_threads=1
save v(q) v(qb) v(vdd) i(vbl) i(vblb)
tran 5p 1.5n

* The cell must keep its state through the read
meas tran q_end  find v(q)  at=1.4n
meas tran qb_end find v(qb) at=1.4n
meas tran ibl  avg i(vbl)  from=1n to=1.4n
meas tran iblb avg i(vblb) from=1n to=1.4n
let supply = v(vdd)[0]
let read_ua = -ibl*1e6
let other_ua = -iblb*1e6
if (q_end lt 0.25*supply) and (qb_end gt 0.75*supply)
  echo "read_ua = $&read_ua"
  echo "other_ua = $&other_ua"
else
  echo "layout_plain_read: the cell lost its state, no figure"
end
.endc
.end
