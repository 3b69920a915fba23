galram rowdec delay: wl_en to the selected wordline, and done to its fall
* the decoder alone, word 15 addressed, every wordline loaded as the array loads it

vvdd vdd 0 {vdd}
vgndh gndh 0 0.15

* pins through 1 kOhm with 0.2 ns edges
* The address is settled from the start, wl_en rises at 1 ns.
va a_src 0 {vdd}
ra0 a_src a0 1k
ra1 a_src a1 1k
ra2 a_src a2 1k
ra3 a_src a3 1k
vwlen wl_en_src 0 pwl(0 0 1n 0 1.2n {vdd})
rwlen wl_en_src wl_en 1k

* done from an inverter of the timer's last size, rising at 6 ns
vdone done_src 0 pwl(0 {vdd} 6n {vdd} 6.2n 0)
xdonep done done_src vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdonen done done_src 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

xrd a0 a1 a2 a3 wl_en done
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl wle vdd 0 galram_rowdec

* wordline loads from the array's extraction
* Each cell has one pass gate between the precharged bitline and its high node
* and one between the bitline and its low node at gndh.
.subckt wordline_load wl vdd gndh cells=16 wire=26.6f
xhigh vdd wl vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34 m={cells}
xlow vdd wl gndh 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34 m={cells}
cwire wl 0 {wire}
.ends wordline_load
xl0 wl0 vdd gndh wordline_load
xl1 wl1 vdd gndh wordline_load
xl2 wl2 vdd gndh wordline_load
xl3 wl3 vdd gndh wordline_load
xl4 wl4 vdd gndh wordline_load
xl5 wl5 vdd gndh wordline_load
xl6 wl6 vdd gndh wordline_load
xl7 wl7 vdd gndh wordline_load
xl8 wl8 vdd gndh wordline_load
xl9 wl9 vdd gndh wordline_load
xl10 wl10 vdd gndh wordline_load
xl11 wl11 vdd gndh wordline_load
xl12 wl12 vdd gndh wordline_load
xl13 wl13 vdd gndh wordline_load
xl14 wl14 vdd gndh wordline_load
xl15 wl15 vdd gndh wordline_load
xlr rwl vdd gndh wordline_load cells=20 wire=30.5f

* wle into the column periphery's two gates and its wire to them
xwlep wle_load wle vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xwlen wle_load wle 0 0 sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78
cwle wle 0 20f

.csparam vhalf={vdd/2}

.control
save v(wl_en) v(done) v(wl15) v(rwl)
tran 10p 10n 0 50p
meas tran t_en when v(wl_en)=$&vhalf rise=1
meas tran t_wl when v(wl15)=$&vhalf rise=1
meas tran t_rwl when v(rwl)=$&vhalf rise=1
meas tran t_done when v(done)=$&vhalf rise=1
meas tran t_wl_off when v(wl15)=$&vhalf fall=1
let wl_delay_ns = (t_wl - t_en) * 1e9
let wl_fall_ns = (t_wl_off - t_done) * 1e9
let rwl_minus_wl_ns = (t_rwl - t_wl) * 1e9
print wl_delay_ns wl_fall_ns rwl_minus_wl_ns
.endc
.end
