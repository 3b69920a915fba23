galram rtimer_delay: the replica timer from rbl to done and sae in a read
* the block alone between its real neighbours: replica column, decoder and amplifiers

.include spice/galram_sa.spice

* Wordline driver NOR2(selb, done) of the row decoder, the load done sees in
* each of the 17 rows.
.subckt wldrv selb done wl vdd vss
xpd m    done vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xps wl   selb m   vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xnd wl   done vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns wl   selb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends wldrv

* An active replica cell: pass gate and pull-down to gndh, q held low.
.subckt rcell wl rbl vdd gndh vss
xpg rbl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34
xpd q vdd gndh vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.21 as=0.244 pd=2.18 ps=2.26
xpu q vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends rcell

vvdd vdd 0 {vdd}
vgndh gndh 0 0.15

* rbl: precharged until 0.5 ns, then four cells on rwl pull it down. rwl rises
* from 1 ns with the 0.3 ns edge of the decoder's driver. The other 12 cells'
* pass gates are off, and the line has 5.8 fF of wire.
vpch pchb 0 pwl(0 0 0.5n 0 0.6n {vdd})
xpre rbl pchb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
vrwl rwl 0 pwl(0 0 1n 0 1.3n {vdd})
xr0 rwl rbl vdd gndh 0 rcell
xr1 rwl rbl vdd gndh 0 rcell
xr2 rwl rbl vdd gndh 0 rcell
xr3 rwl rbl vdd gndh 0 rcell
xoff rbl 0 0 0 sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.26 as=1.26 pd=12.08 ps=12.08
crbl rbl 0 5.8f

* ren high (a read) through the sequencer's drive
vren ren_src 0 {vdd}
rren ren_src ren 1k

xdut rbl ren done sae vdd 0 galram_rtimer

* done: 17 wordline drivers (row 15 selected, its wordline's 32 pass gates and
* 26.6 fF of wire), the column periphery's inverter, and 20 fF for the wire
* from the timer along the column periphery and up the decoder (about 115 um)
xd0 vdd done nw0 vdd 0 wldrv
xd1 vdd done nw1 vdd 0 wldrv
xd2 vdd done nw2 vdd 0 wldrv
xd3 vdd done nw3 vdd 0 wldrv
xd4 vdd done nw4 vdd 0 wldrv
xd5 vdd done nw5 vdd 0 wldrv
xd6 vdd done nw6 vdd 0 wldrv
xd7 vdd done nw7 vdd 0 wldrv
xd8 vdd done nw8 vdd 0 wldrv
xd9 vdd done nw9 vdd 0 wldrv
xd10 vdd done nw10 vdd 0 wldrv
xd11 vdd done nw11 vdd 0 wldrv
xd12 vdd done nw12 vdd 0 wldrv
xd13 vdd done nw13 vdd 0 wldrv
xd14 vdd done nw14 vdd 0 wldrv
xd15 0 done wl15 vdd 0 wldrv
xd16 0 done nw16 vdd 0 wldrv
xwl wl15 0 0 0 sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.36 as=3.36 pd=27.2 ps=27.2
cwl wl15 0 26.6f
xcp doneb done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcn doneb done 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cdone done 0 20f

* sae: the 16 amplifiers, bitlines precharged, and their sae line's 69 fF from
* the amplifiers' extraction
xsa sae
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 galram_sa
csae sae 0 69f

.csparam vhalf={vdd/2}

.control
save v(rwl) v(rbl) v(done) v(sae)
tran 5p 6n 0 5p
meas tran t_rwl when v(rwl)=$&vhalf rise=1
meas tran t_rbl when v(rbl)=$&vhalf fall=1
meas tran t_done when v(done)=$&vhalf rise=1
meas tran t_sae when v(sae)=$&vhalf rise=1
meas tran sae_edge trig v(sae) val=$&vhalf*0.2 rise=1 targ v(sae) val=$&vhalf*1.8 rise=1
* rbl_sae_ns is the timer's own delay, rwl_rbl_ns the replica's discharge
let rwl_rbl_ns = (t_rbl - t_rwl) * 1e9
let rbl_sae_ns = (t_sae - t_rbl) * 1e9
let rbl_done_ns = (t_done - t_rbl) * 1e9
let rwl_sae_ns = (t_sae - t_rwl) * 1e9
let sae_edge_ns = sae_edge * 1e9
print rwl_rbl_ns rbl_sae_ns rbl_done_ns rwl_sae_ns sae_edge_ns
.endc
.end
