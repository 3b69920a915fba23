galram model: decoder and replica wordline delays, rbl capacitance
* body for galram/model.py, which supplies vdd, gndh, v_m and i_test

* precharge off, i_test drawn from rbl, then wl_en rises
.param t_pre=1n
.param t_draw=2n
.param t_stop=4n
.param t_enable=5n

vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
vgndh gndh 0 {gndh}
* checkerboard states, tied by switches that open at 15 ps
.include model_array_states.inc

* pins through 1 kOhm with 0.2 ns edges, word 15 addressed
va a_src 0 {vdd}
ra0 a_src a0 1k
ra1 a_src a1 1k
ra2 a_src a2 1k
ra3 a_src a3 1k
vwlen wl_en_src 0 pwl(0 0 {t_enable} 0 {t_enable+0.2n} {vdd})
rwlen wl_en_src wl_en 1k
vpre pre_src 0 pwl(0 0 {t_pre} 0 {t_pre+0.2n} {vdd})
rpre pre_src pre_n 1k
* done held low, so the wordlines stay up
vdone done 0 0
vwen wen 0 0
vren ren 0 0
vd d 0 0

xrd a0 a1 a2 a3 wl_en done
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl wle vdd 0 galram_rowdec

xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ rbl vdda gndh 0 galram_array

xcolio pre_n wen done wle
+ d d d d d d d d d d d d d d d d
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ rbl vdd vdda 0 galram_colio

* the timer loads rbl; its outputs are left to the sense bench
xrt rbl ren done_t sae_t vdd 0 galram_rtimer

* rbl capacitance
irbl rbl 0 pwl(0 0 {t_draw} 0 {t_draw+10p} {i_test} {t_stop} {i_test} {t_stop+10p} 0)

.csparam vhalf={vdd/2}
.csparam vmc={v_m}
.csparam itest={i_test}
.csparam tdraw={t_draw+5p}

.control
set wr_singlescale
set wr_vecnames
save v(wl_en_src) v(xrd.enp) v(xrd.wled) v(rwl) v(rbl)

tran 10p 20n 0 100p
meas tran v_start find v(rbl) at=$&tdraw
meas tran t_cross when v(rbl)=$&vmc fall=1
let c_rbl_ff = itest * (t_cross - tdraw) / (v_start - vmc) * 1e15
* t_in wl_en to enp, t_en the skew stage, t_rwl wled to rwl
* t_in starts at the source, as t_seq ends there.
meas tran t_src when v(wl_en_src)=$&vhalf rise=1
meas tran t_enp when v(xrd.enp)=$&vhalf rise=1
meas tran t_wled when v(xrd.wled)=$&vhalf rise=1
meas tran t_rwl when v(rwl)=$&vhalf rise=1
let t_in_ns = (t_enp - t_src) * 1e9
let t_en_ns = (t_wled - t_enp) * 1e9
let t_rwl_ns = (t_rwl - t_wled) * 1e9
print c_rbl_ff t_in_ns t_en_ns t_rwl_ns
.endc
.end
