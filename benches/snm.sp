galram read SNM: both half-cell transfer curves of one cell, wordline and bitlines at VDD
* cell sources at 190 mV, the top of the GNDH window and the worst read

.param gndh_read=0.19
.param gforce=1000

xcell wl bl blb vdd gndh vss galram_cell
vss vss 0 0
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vgndh gndh 0 {gndh_read}
vin fin 0 0
* A 1 kS transconductor forces one node at a time to fin (0.2 mA of cell current
* moves it by 0.2 uV), and a gain of 0 releases it, which a voltage source
* cannot do. Both curves come from one instance, so under mismatch the two lobes
* differ as the cell's do.
gq xcell.q 0 xcell.q fin {gforce}
gqb xcell.qb 0 xcell.qb fin 0

.csparam vddc={vdd}
.csparam gf={gforce}

.control
set wr_singlescale
set wr_vecnames
save v(xcell.q) v(xcell.qb)
* q forced, qb read
dc vin 0 $&vddc 0.005
let vin = v(xcell.q)
let vout = v(xcell.qb)
wrdata snm_qb_of_q.txt vin vout
* qb forced, q read
alter gq gain=0
alter gqb gain=$&gf
dc vin 0 $&vddc 0.005
let vin = v(xcell.qb)
let vout = v(xcell.q)
wrdata snm_q_of_qb.txt vin vout
.endc
.end
