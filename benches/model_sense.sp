galram model: timer, sense amplifier and output delays
* body for galram/model.py, which supplies vdd, v_m, rbl_slope and split

.param t_ramp=1n

vvdd vdd 0 {vdd}
* rbl falls at the replica's rate k I_cell / C_rbl from 1 ns
vrbl rbl 0 pwl(0 {vdd} {t_ramp} {vdd} {t_ramp + vdd/rbl_slope} 0)
vren ren_src 0 {vdd}
rren ren_src ren 1k

xrt rbl ren done sae vdd 0 galram_rtimer

* done's loads, idle: the row decoder (word 15) and the column periphery
vidle idle 0 0
xrd idle idle idle idle idle done
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl wle vdd 0 galram_rowdec
xcolio idle idle done wle
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15
+ cbb0 cbb1 cbb2 cbb3 cbb4 cbb5 cbb6 cbb7 cbb8 cbb9 cbb10 cbb11 cbb12 cbb13 cbb14 cbb15
+ crbl vdd vdd 0 galram_colio

* bitlines, a 1 on every column but column 1, split (vdd - V_M) / k
vhigh bhigh 0 {vdd}
vlow blow 0 {vdd - split}
xsa sae
+ bhigh blow bhigh bhigh bhigh bhigh bhigh bhigh bhigh bhigh bhigh bhigh bhigh bhigh bhigh bhigh
+ blow bhigh blow blow blow blow blow blow blow blow blow blow blow blow blow blow
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 galram_sa

* q loads, as in the whole-macro decks
xqb0 q0 0 0 vdd vdd qo0 sky130_fd_sc_hd__buf_1
cq0 q0 0 20f
xqb1 q1 0 0 vdd vdd qo1 sky130_fd_sc_hd__buf_1
cq1 q1 0 20f

* output keepers: q1 starts at 1, the others at 0 (released at 15 ps)
vinit_rail init_rail 0 {vdd}
vinit_release init_release 0 pwl(0 1 10p 1 20p 0)
.model init_switch sw vt=0.5 vh=0 ron=1 roff=1e15
sinit0 xsa.xs0_holdb init_rail init_release 0 init_switch
sinit1 xsa.xs1_hold init_rail init_release 0 init_switch

.csparam vhalf={vdd/2}
.csparam vmc={v_m}

.control
save v(rbl) v(sae) v(xsa.xs0_holdb) v(xsa.xs1_holdb) v(q0) v(q1)
tran 10p 16n 0 100p
meas tran t_vm when v(rbl)=$&vmc fall=1
meas tran t_sae when v(sae)=$&vhalf rise=1
meas tran t_hold_set when v(xsa.xs0_holdb)=$&vhalf fall=1
meas tran t_q_rise when v(q0)=$&vhalf rise=1
meas tran t_hold_reset when v(xsa.xs1_holdb)=$&vhalf rise=1
meas tran t_q_fall when v(q1)=$&vhalf fall=1
* t_rt rbl through V_M to sae, t_sa sae to holdb at vdd/2, t_out holdb to q
let t_rt_ns = (t_sae - t_vm) * 1e9
let t_sa_rise_ns = (t_hold_set - t_sae) * 1e9
let t_out_rise_ns = (t_q_rise - t_hold_set) * 1e9
let t_sa_fall_ns = (t_hold_reset - t_sae) * 1e9
let t_out_fall_ns = (t_q_fall - t_hold_reset) * 1e9
print t_rt_ns t_sa_rise_ns t_out_rise_ns t_sa_fall_ns t_out_fall_ns
.endc
.end
