galram model: array leakage against temperature
* the idle array alone for galram/model.py, which supplies gndh

* gmin down from 1e-12: at 1e-12 S on each of some 2,000 nodes near vdd it set a
* floor of 2.6 nA, twenty times the array's own leakage at -40 C.
.option gmin=1e-15

vvdda vdda 0 {vdd}
vbl bitline 0 {vdd}
vwl wordline 0 0
vgndh gndh 0 {gndh}
* Checkerboard states tied through closed switches, each carrying what the
* cell's pull-up would. Left free, cells sat half-way and drew hundreds of uA.
.include model_array_states.inc

* The row decoder is left out, because with it one point of the temperature
* sweep converged with word 15's wordline high.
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
* leakage is all the current from vdd, the state ties included
let leak_ua = -(i(vvdda) + i(vbl) + i(vinit_rail)) * 1e6
wrdata model_leak.txt leak_ua
.endc
.end
