galram write margin: one cell, slow bitline ramp, with and without write assist
* the cell stores 1 on the bl side, bl ramped from VDD down past ground

* The ramp goes on to -0.3 V, so a cell that needs bl below ground still gives
* a figure (a negative margin).
.param tramp=2u
.param vbl_end=-0.3
.param gndh_assist=0.11

xcell wl bl blb vdd gndh vss galram_cell
vss vss 0 0
vdd vdd 0 {vdd}
* wl, bl and blb come straight from sources, as the margin is defined on the
* bitline voltage itself while the cell fights it
vwl wl 0 {vdd}
vblb blb 0 {vdd}
vbl bl 0 pwl(0 {vdd} 5n {vdd} {5n+tramp} {vbl_end})
vgndh gndh 0 {gndh_assist}

.ic v(xcell.q)={vdd} v(xcell.qb)=0

* The ramp is quasi-static (1.05 mV/ns). Halving the rate moved both figures by
* under 1 mV at each corner, and tramp/4000 steps keep the flip from being
* stepped over.
.csparam tstop={5n+tramp}
.csparam tmax={tramp/4000}

.control
set wr_singlescale
set wr_vecnames
save v(bl) v(xcell.q) v(xcell.qb)
* wm_mv with gndh at 110 mV, the hardest write for the assist
tran $&tmax $&tstop 0 $&tmax
let bl = v(bl)
let q = v(xcell.q)
let qb = v(xcell.qb)
wrdata wm_assist.txt bl q qb
* wm_noassist_mv, same ramp and mismatch draw with gndh at 0 V
alter vgndh dc=0
tran $&tmax $&tstop 0 $&tmax
let bl = v(bl)
let q = v(xcell.q)
let qb = v(xcell.qb)
wrdata wm_noassist.txt bl q qb
.endc
.end
