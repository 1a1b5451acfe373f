Duiret hold leakage per bit, hardened against plain
* ==============================================================================
* leakage.sp : hold leakage per bit at vret and at vdd
* ==============================================================================
.include spice/duiret_cell.spice
.include spice/plain_cell.spice
.include spice/precharge.spice
.include bench/wire_loads.spice

* ------------------------------------------------------------------------------
* Test columns
* ------------------------------------------------------------------------------
* Two cells holding opposite data on one bitline pair. The wordlines and the
* precharge enable are held through 1k, about a driver's on-resistance. The
* precharge drives pbl and pblb, which reach the cells' bitlines through the
* zero-volt sources outside the column.
.subckt hard_column pbl pblb bl blb q1 qb1 q0 qb0 vdd vdd_pre
rwl     wl     0    1k
rwlb    wlb    vdd  1k
rpre    pre_b  0    1k
xpre    pbl pblb pre_b vdd_pre 0 precharge
xcell1  bl blb wl wlb q1 qb1 vdd 0 duiret_cell
xwire1  bl blb wl wlb q1 qb1 0 duiret_cell_wire
xcell0  bl blb wl wlb q0 qb0 vdd 0 duiret_cell
xwire0  bl blb wl wlb q0 qb0 0 duiret_cell_wire
.ends

.subckt plain_column pbl pblb bl blb q1 qb1 q0 qb0 vdd vdd_pre
rwl     wl     0    1k
rpre    pre_b  0    1k
xpre    pbl pblb pre_b vdd_pre 0 precharge
xcell1  bl blb wl q1 qb1 vdd 0 plain_cell
xwire1  bl blb wl q1 qb1 0 plain_cell_wire
xcell0  bl blb wl q0 qb0 vdd 0 plain_cell
xwire0  bl blb wl q0 qb0 0 plain_cell_wire
.ends

* ------------------------------------------------------------------------------
* One column per cell and supply
* ------------------------------------------------------------------------------
* A bit counts its vdd pin and the current its access devices draw from the
* bitlines. The precharge runs from a separate supply that is not counted,
* because one precharge serves 16 cells in the macro.
vhret      hret      0  {vret}
vpret      pret      0  {vret}
vhvdd      hvdd      0  {vdd}
vpvdd      pvdd      0  {vdd}

vhret_pre  hret_pre  0  {vret}
vpret_pre  pret_pre  0  {vret}
vhvdd_pre  hvdd_pre  0  {vdd}
vpvdd_pre  pvdd_pre  0  {vdd}

xhr  pbl_hr pblb_hr bl_hr blb_hr q_hr1 qb_hr1 q_hr0 qb_hr0 hret hret_pre hard_column
xpr  pbl_pr pblb_pr bl_pr blb_pr q_pr1 qb_pr1 q_pr0 qb_pr0 pret pret_pre plain_column
xhv  pbl_hv pblb_hv bl_hv blb_hv q_hv1 qb_hv1 q_hv0 qb_hv0 hvdd hvdd_pre hard_column
xpv  pbl_pv pblb_pv bl_pv blb_pv q_pv1 qb_pv1 q_pv0 qb_pv0 pvdd pvdd_pre plain_column

* bitline ammeters
vbl_hr   bl_hr   pbl_hr   0
vblb_hr  blb_hr  pblb_hr  0
vbl_pr   bl_pr   pbl_pr   0
vblb_pr  blb_pr  pblb_pr  0
vbl_hv   bl_hv   pbl_hv   0
vblb_hv  blb_hv  pblb_hv  0
vbl_pv   bl_pv   pbl_pv   0
vblb_pv  blb_pv  pblb_pv  0

* ------------------------------------------------------------------------------
* Stored states
* ------------------------------------------------------------------------------
.ic v(q_hr1)={vret} v(qb_hr1)=0 v(q_hr0)=0 v(qb_hr0)={vret}
.ic v(q_pr1)={vret} v(qb_pr1)=0 v(q_pr0)=0 v(qb_pr0)={vret}
.ic v(q_hv1)={vdd}  v(qb_hv1)=0 v(q_hv0)=0 v(qb_hv0)={vdd}
.ic v(q_pv1)={vdd}  v(qb_pv1)=0 v(q_pv0)=0 v(qb_pv0)={vdd}

.control
set num_threads=1
save v(hret) v(hvdd) i(vhret) i(vpret) i(vhvdd) i(vpvdd) v(q_hr1) v(q_hr0) v(q_pr1) v(q_pr0) v(q_hv1) v(q_hv0) v(q_pv1) v(q_pv0)
save i(vbl_hr) i(vblb_hr) i(vbl_pr) i(vblb_pr) i(vbl_hv) i(vblb_hv) i(vbl_pv) i(vblb_pv)
* from the operating point, last ns averaged
tran 10p 3n

* States must still hold at the end of the window
meas tran qhr1 find v(q_hr1) at=3n
meas tran qhr0 find v(q_hr0) at=3n
meas tran qpr1 find v(q_pr1) at=3n
meas tran qpr0 find v(q_pr0) at=3n
meas tran qhv1 find v(q_hv1) at=3n
meas tran qhv0 find v(q_hv0) at=3n
meas tran qpv1 find v(q_pv1) at=3n
meas tran qpv0 find v(q_pv0) at=3n
let vret_level = v(hret)[0]
let vdd_level = v(hvdd)[0]
let held = (qhr1 gt 0.9*vret_level) and (qhr0 lt 0.1*vret_level) and (qpr1 gt 0.9*vret_level) and (qpr0 lt 0.1*vret_level)
let held = held and (qhv1 gt 0.9*vdd_level) and (qhv0 lt 0.1*vdd_level) and (qpv1 gt 0.9*vdd_level) and (qpv0 lt 0.1*vdd_level)

* Two bits per supply and bitline pair
meas tran ihr avg i(vhret) from=2n to=3n
meas tran ipr avg i(vpret) from=2n to=3n
meas tran ihv avg i(vhvdd) from=2n to=3n
meas tran ipv avg i(vpvdd) from=2n to=3n
meas tran ihr_bl avg i(vbl_hr) from=2n to=3n
meas tran ihr_blb avg i(vblb_hr) from=2n to=3n
meas tran ipr_bl avg i(vbl_pr) from=2n to=3n
meas tran ipr_blb avg i(vblb_pr) from=2n to=3n
meas tran ihv_bl avg i(vbl_hv) from=2n to=3n
meas tran ihv_blb avg i(vblb_hv) from=2n to=3n
meas tran ipv_bl avg i(vbl_pv) from=2n to=3n
meas tran ipv_blb avg i(vblb_pv) from=2n to=3n
let hard_ret_cell_pa  = -ihr/2*1e12
let plain_ret_cell_pa = -ipr/2*1e12
let hard_ret_pa  = -(ihr + ihr_bl + ihr_blb)/2*1e12
let plain_ret_pa = -(ipr + ipr_bl + ipr_blb)/2*1e12
let hard_vdd_pa  = -(ihv + ihv_bl + ihv_blb)/2*1e12
let plain_vdd_pa = -(ipv + ipv_bl + ipv_blb)/2*1e12

* A failed measure leaves its vector undefined, and then counted as well,
* which takes the else branch.
let counted = (ihr eq ihr) + (ipr eq ipr) + (ihv eq ihv) + (ipv eq ipv)
let counted = counted + (ihr_bl eq ihr_bl) + (ihr_blb eq ihr_blb) + (ipr_bl eq ipr_bl) + (ipr_blb eq ipr_blb)
let counted = counted + (ihv_bl eq ihv_bl) + (ihv_blb eq ihv_blb) + (ipv_bl eq ipv_bl) + (ipv_blb eq ipv_blb)

if counted eq 12
  if held
    echo "hard_ret_pa = $&hard_ret_pa"
    echo "plain_ret_pa = $&plain_ret_pa"
    echo "hard_vdd_pa = $&hard_vdd_pa"
    echo "plain_vdd_pa = $&plain_vdd_pa"
    echo "hard_ret_cell_pa = $&hard_ret_cell_pa"
    echo "plain_ret_cell_pa = $&plain_ret_cell_pa"
    let ratio = hard_ret_pa/plain_ret_pa
    let ratio_cells = hard_ret_cell_pa/plain_ret_cell_pa
    let ratio_vdd = hard_vdd_pa/plain_vdd_pa
    echo "ratio = $&ratio"
    echo "ratio_vdd = $&ratio_vdd"
    echo "ratio_cells = $&ratio_cells"
  else
    echo "leakage: a cell lost its state, no figure"
  end
else
  echo "leakage: a current was not measured, no figure"
end
.endc
.end
