galram model: array leakage against temperature
* Run by galram/model.py, which puts the corner's models, the leaf cells and the
* param gndh ahead of this body.
*
* The array alone, idle as in standby: wordlines and rwl at 0 V, bitlines and rbl
* held at vdd (the precharge), cell sources on gndh. The leakage is all the
* current drawn from vdd: the array's supply, the bitlines and the state ties.
* The cells hold a checkerboard: model_array_states.inc, which the script writes,
* ties the high node of each cell to init_rail (at vdd) through a closed switch.
* Left free, cells came out of the operating point half-way and drew hundreds of
* microamps; each switch carries what the cell's pull-up would.
* The row decoder is left out on purpose: with it, one point of the temperature
* sweep converged with word 15's wordline high.

* gmin down from 1e-12: at 1e-12 S on each of some 2,000 nodes near vdd it set a
* floor of 2.6 nA, twenty times the array's own leakage at -40 C.
.option gmin=1e-15

vvdda vdda 0 {vdd}
vbl bitline 0 {vdd}
vwl wordline 0 0
vgndh gndh 0 {gndh}
.include model_array_states.inc

xarray wordline wordline wordline wordline wordline wordline wordline wordline
+ wordline wordline wordline wordline wordline wordline wordline wordline wordline
+ bitline bitline bitline bitline bitline bitline bitline bitline
+ bitline bitline bitline bitline bitline bitline bitline bitline
+ bitline bitline bitline bitline bitline bitline bitline bitline
+ bitline bitline bitline bitline bitline bitline bitline bitline
+ bitline vdda gndh 0 galram_array

.control
set wr_singlescale
set wr_vecnames
save i(vvdda) i(vbl) i(vinit_rail)
dc temp -40 125 15
let leak_ua = -(i(vvdda) + i(vbl) + i(vinit_rail)) * 1e6
wrdata model_leak.txt leak_ua
.endc
.end
