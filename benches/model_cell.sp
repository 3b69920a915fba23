galram model: replica cell read current, timer switching point, write margin
* body for galram/model.py, which supplies vdd and gndh

.param gndh_low=0.11
.param gndh_high=0.19
.param tramp=2u
.param vbl_end=-0.3

* replica cell, bitline swept from vdd to 0 for I_cell
xrc wlr rblr vddr gndhr 0 galram_rcell
vwlr wlr 0 {vdd}
vvddr vddr 0 {vdd}
vgndhr gndhr 0 {gndh}
vrblr rblr 0 {vdd}

* timer for V_M, ren high and outputs unloaded
xrt rbt rent donet saet vddt 0 galram_rtimer
vvddt vddt 0 {vdd}
vrent rent 0 {vdd}
vrbt rbt 0 0

* write margin cells, as in the wm bench
xw1 wl1 bl1 vdd1 vdd1 gn1 0 galram_cell
vvdd1 vdd1 0 {vdd}
vwl1 wl1 0 {vdd}
vgn1 gn1 0 {gndh_low}
vbl1 bl1 0 pwl(0 {vdd} 5n {vdd} {5n+tramp} {vbl_end})

xw2 wl2 bl2 vdd2 vdd2 gn2 0 galram_cell
vvdd2 vdd2 0 {vdd}
vwl2 wl2 0 {vdd}
vgn2 gn2 0 {gndh_high}
vbl2 bl2 0 pwl(0 {vdd} 5n {vdd} {5n+tramp} {vbl_end})

xw3 wl3 bl3 vdd3 vdd3 gn3 0 galram_cell
vvdd3 vdd3 0 {vdd_other}
vwl3 wl3 0 {vdd_other}
vgn3 gn3 0 {gndh_low}
vbl3 bl3 0 pwl(0 {vdd_other} 5n {vdd_other} {5n+tramp} {vbl_end})

.ic v(xw1.q)={vdd} v(xw1.qb)=0 v(xw2.q)={vdd} v(xw2.qb)=0 v(xw3.q)={vdd_other} v(xw3.qb)=0

.csparam vddc={vdd}
.csparam tstop={5n+tramp}
.csparam tmax={tramp/4000}

.control
set wr_singlescale
set wr_vecnames

* The script averages 1/I over V_M..vdd, the swing of the replica term.
dc vrblr 0 $&vddc 0.01
let v_bl = v(rblr)
let i_cell = -i(vrblr)
wrdata model_cell_iv.txt v_bl i_cell

dc vrbt 0 $&vddc 0.001
* V_M where dm = rbl
meas dc v_m_v when v(xrt.dm)=v(rbt)

tran $&tmax $&tstop 0 $&tmax
let bl1 = v(bl1)
let q1 = v(xw1.q)
let qb1 = v(xw1.qb)
let bl2 = v(bl2)
let q2 = v(xw2.q)
let qb2 = v(xw2.qb)
let bl3 = v(bl3)
let q3 = v(xw3.q)
let qb3 = v(xw3.qb)
wrdata model_cell_wm.txt bl1 q1 qb1 bl2 q2 qb2 bl3 q3 qb3
.endc
.end
