galram gndh_settle: GNDH from 0 V with the active pull-up; standby current of the generator alone
* active generator from 0 V into the array, standby generator alone

* generator active, loaded by the idle array, gndh at 0 V for the operating point
vsup vdda 0 {vdd}
vref vref 0 0.15
iba ibias 0 0.2u
xgen gndh vref ibias 0 vdda 0 galram_gndh
xarr 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda gndh 0 galram_array
.ic v(gndh)=0
* every cell stores 0, qb at vdd for the operating point
.ic v(xarr.xr0.xc0.qb)={vdd} v(xarr.xr0.xc1.qb)={vdd} v(xarr.xr0.xc2.qb)={vdd} v(xarr.xr0.xc3.qb)={vdd} v(xarr.xr0.xc4.qb)={vdd} v(xarr.xr0.xc5.qb)={vdd} v(xarr.xr0.xc6.qb)={vdd} v(xarr.xr0.xc7.qb)={vdd}
.ic v(xarr.xr0.xc8.qb)={vdd} v(xarr.xr0.xc9.qb)={vdd} v(xarr.xr0.xc10.qb)={vdd} v(xarr.xr0.xc11.qb)={vdd} v(xarr.xr0.xc12.qb)={vdd} v(xarr.xr0.xc13.qb)={vdd} v(xarr.xr0.xc14.qb)={vdd} v(xarr.xr0.xc15.qb)={vdd}
.ic v(xarr.xr1.xc0.qb)={vdd} v(xarr.xr1.xc1.qb)={vdd} v(xarr.xr1.xc2.qb)={vdd} v(xarr.xr1.xc3.qb)={vdd} v(xarr.xr1.xc4.qb)={vdd} v(xarr.xr1.xc5.qb)={vdd} v(xarr.xr1.xc6.qb)={vdd} v(xarr.xr1.xc7.qb)={vdd}
.ic v(xarr.xr1.xc8.qb)={vdd} v(xarr.xr1.xc9.qb)={vdd} v(xarr.xr1.xc10.qb)={vdd} v(xarr.xr1.xc11.qb)={vdd} v(xarr.xr1.xc12.qb)={vdd} v(xarr.xr1.xc13.qb)={vdd} v(xarr.xr1.xc14.qb)={vdd} v(xarr.xr1.xc15.qb)={vdd}
.ic v(xarr.xr2.xc0.qb)={vdd} v(xarr.xr2.xc1.qb)={vdd} v(xarr.xr2.xc2.qb)={vdd} v(xarr.xr2.xc3.qb)={vdd} v(xarr.xr2.xc4.qb)={vdd} v(xarr.xr2.xc5.qb)={vdd} v(xarr.xr2.xc6.qb)={vdd} v(xarr.xr2.xc7.qb)={vdd}
.ic v(xarr.xr2.xc8.qb)={vdd} v(xarr.xr2.xc9.qb)={vdd} v(xarr.xr2.xc10.qb)={vdd} v(xarr.xr2.xc11.qb)={vdd} v(xarr.xr2.xc12.qb)={vdd} v(xarr.xr2.xc13.qb)={vdd} v(xarr.xr2.xc14.qb)={vdd} v(xarr.xr2.xc15.qb)={vdd}
.ic v(xarr.xr3.xc0.qb)={vdd} v(xarr.xr3.xc1.qb)={vdd} v(xarr.xr3.xc2.qb)={vdd} v(xarr.xr3.xc3.qb)={vdd} v(xarr.xr3.xc4.qb)={vdd} v(xarr.xr3.xc5.qb)={vdd} v(xarr.xr3.xc6.qb)={vdd} v(xarr.xr3.xc7.qb)={vdd}
.ic v(xarr.xr3.xc8.qb)={vdd} v(xarr.xr3.xc9.qb)={vdd} v(xarr.xr3.xc10.qb)={vdd} v(xarr.xr3.xc11.qb)={vdd} v(xarr.xr3.xc12.qb)={vdd} v(xarr.xr3.xc13.qb)={vdd} v(xarr.xr3.xc14.qb)={vdd} v(xarr.xr3.xc15.qb)={vdd}
.ic v(xarr.xr4.xc0.qb)={vdd} v(xarr.xr4.xc1.qb)={vdd} v(xarr.xr4.xc2.qb)={vdd} v(xarr.xr4.xc3.qb)={vdd} v(xarr.xr4.xc4.qb)={vdd} v(xarr.xr4.xc5.qb)={vdd} v(xarr.xr4.xc6.qb)={vdd} v(xarr.xr4.xc7.qb)={vdd}
.ic v(xarr.xr4.xc8.qb)={vdd} v(xarr.xr4.xc9.qb)={vdd} v(xarr.xr4.xc10.qb)={vdd} v(xarr.xr4.xc11.qb)={vdd} v(xarr.xr4.xc12.qb)={vdd} v(xarr.xr4.xc13.qb)={vdd} v(xarr.xr4.xc14.qb)={vdd} v(xarr.xr4.xc15.qb)={vdd}
.ic v(xarr.xr5.xc0.qb)={vdd} v(xarr.xr5.xc1.qb)={vdd} v(xarr.xr5.xc2.qb)={vdd} v(xarr.xr5.xc3.qb)={vdd} v(xarr.xr5.xc4.qb)={vdd} v(xarr.xr5.xc5.qb)={vdd} v(xarr.xr5.xc6.qb)={vdd} v(xarr.xr5.xc7.qb)={vdd}
.ic v(xarr.xr5.xc8.qb)={vdd} v(xarr.xr5.xc9.qb)={vdd} v(xarr.xr5.xc10.qb)={vdd} v(xarr.xr5.xc11.qb)={vdd} v(xarr.xr5.xc12.qb)={vdd} v(xarr.xr5.xc13.qb)={vdd} v(xarr.xr5.xc14.qb)={vdd} v(xarr.xr5.xc15.qb)={vdd}
.ic v(xarr.xr6.xc0.qb)={vdd} v(xarr.xr6.xc1.qb)={vdd} v(xarr.xr6.xc2.qb)={vdd} v(xarr.xr6.xc3.qb)={vdd} v(xarr.xr6.xc4.qb)={vdd} v(xarr.xr6.xc5.qb)={vdd} v(xarr.xr6.xc6.qb)={vdd} v(xarr.xr6.xc7.qb)={vdd}
.ic v(xarr.xr6.xc8.qb)={vdd} v(xarr.xr6.xc9.qb)={vdd} v(xarr.xr6.xc10.qb)={vdd} v(xarr.xr6.xc11.qb)={vdd} v(xarr.xr6.xc12.qb)={vdd} v(xarr.xr6.xc13.qb)={vdd} v(xarr.xr6.xc14.qb)={vdd} v(xarr.xr6.xc15.qb)={vdd}
.ic v(xarr.xr7.xc0.qb)={vdd} v(xarr.xr7.xc1.qb)={vdd} v(xarr.xr7.xc2.qb)={vdd} v(xarr.xr7.xc3.qb)={vdd} v(xarr.xr7.xc4.qb)={vdd} v(xarr.xr7.xc5.qb)={vdd} v(xarr.xr7.xc6.qb)={vdd} v(xarr.xr7.xc7.qb)={vdd}
.ic v(xarr.xr7.xc8.qb)={vdd} v(xarr.xr7.xc9.qb)={vdd} v(xarr.xr7.xc10.qb)={vdd} v(xarr.xr7.xc11.qb)={vdd} v(xarr.xr7.xc12.qb)={vdd} v(xarr.xr7.xc13.qb)={vdd} v(xarr.xr7.xc14.qb)={vdd} v(xarr.xr7.xc15.qb)={vdd}
.ic v(xarr.xr8.xc0.qb)={vdd} v(xarr.xr8.xc1.qb)={vdd} v(xarr.xr8.xc2.qb)={vdd} v(xarr.xr8.xc3.qb)={vdd} v(xarr.xr8.xc4.qb)={vdd} v(xarr.xr8.xc5.qb)={vdd} v(xarr.xr8.xc6.qb)={vdd} v(xarr.xr8.xc7.qb)={vdd}
.ic v(xarr.xr8.xc8.qb)={vdd} v(xarr.xr8.xc9.qb)={vdd} v(xarr.xr8.xc10.qb)={vdd} v(xarr.xr8.xc11.qb)={vdd} v(xarr.xr8.xc12.qb)={vdd} v(xarr.xr8.xc13.qb)={vdd} v(xarr.xr8.xc14.qb)={vdd} v(xarr.xr8.xc15.qb)={vdd}
.ic v(xarr.xr9.xc0.qb)={vdd} v(xarr.xr9.xc1.qb)={vdd} v(xarr.xr9.xc2.qb)={vdd} v(xarr.xr9.xc3.qb)={vdd} v(xarr.xr9.xc4.qb)={vdd} v(xarr.xr9.xc5.qb)={vdd} v(xarr.xr9.xc6.qb)={vdd} v(xarr.xr9.xc7.qb)={vdd}
.ic v(xarr.xr9.xc8.qb)={vdd} v(xarr.xr9.xc9.qb)={vdd} v(xarr.xr9.xc10.qb)={vdd} v(xarr.xr9.xc11.qb)={vdd} v(xarr.xr9.xc12.qb)={vdd} v(xarr.xr9.xc13.qb)={vdd} v(xarr.xr9.xc14.qb)={vdd} v(xarr.xr9.xc15.qb)={vdd}
.ic v(xarr.xr10.xc0.qb)={vdd} v(xarr.xr10.xc1.qb)={vdd} v(xarr.xr10.xc2.qb)={vdd} v(xarr.xr10.xc3.qb)={vdd} v(xarr.xr10.xc4.qb)={vdd} v(xarr.xr10.xc5.qb)={vdd} v(xarr.xr10.xc6.qb)={vdd} v(xarr.xr10.xc7.qb)={vdd}
.ic v(xarr.xr10.xc8.qb)={vdd} v(xarr.xr10.xc9.qb)={vdd} v(xarr.xr10.xc10.qb)={vdd} v(xarr.xr10.xc11.qb)={vdd} v(xarr.xr10.xc12.qb)={vdd} v(xarr.xr10.xc13.qb)={vdd} v(xarr.xr10.xc14.qb)={vdd} v(xarr.xr10.xc15.qb)={vdd}
.ic v(xarr.xr11.xc0.qb)={vdd} v(xarr.xr11.xc1.qb)={vdd} v(xarr.xr11.xc2.qb)={vdd} v(xarr.xr11.xc3.qb)={vdd} v(xarr.xr11.xc4.qb)={vdd} v(xarr.xr11.xc5.qb)={vdd} v(xarr.xr11.xc6.qb)={vdd} v(xarr.xr11.xc7.qb)={vdd}
.ic v(xarr.xr11.xc8.qb)={vdd} v(xarr.xr11.xc9.qb)={vdd} v(xarr.xr11.xc10.qb)={vdd} v(xarr.xr11.xc11.qb)={vdd} v(xarr.xr11.xc12.qb)={vdd} v(xarr.xr11.xc13.qb)={vdd} v(xarr.xr11.xc14.qb)={vdd} v(xarr.xr11.xc15.qb)={vdd}
.ic v(xarr.xr12.xc0.qb)={vdd} v(xarr.xr12.xc1.qb)={vdd} v(xarr.xr12.xc2.qb)={vdd} v(xarr.xr12.xc3.qb)={vdd} v(xarr.xr12.xc4.qb)={vdd} v(xarr.xr12.xc5.qb)={vdd} v(xarr.xr12.xc6.qb)={vdd} v(xarr.xr12.xc7.qb)={vdd}
.ic v(xarr.xr12.xc8.qb)={vdd} v(xarr.xr12.xc9.qb)={vdd} v(xarr.xr12.xc10.qb)={vdd} v(xarr.xr12.xc11.qb)={vdd} v(xarr.xr12.xc12.qb)={vdd} v(xarr.xr12.xc13.qb)={vdd} v(xarr.xr12.xc14.qb)={vdd} v(xarr.xr12.xc15.qb)={vdd}
.ic v(xarr.xr13.xc0.qb)={vdd} v(xarr.xr13.xc1.qb)={vdd} v(xarr.xr13.xc2.qb)={vdd} v(xarr.xr13.xc3.qb)={vdd} v(xarr.xr13.xc4.qb)={vdd} v(xarr.xr13.xc5.qb)={vdd} v(xarr.xr13.xc6.qb)={vdd} v(xarr.xr13.xc7.qb)={vdd}
.ic v(xarr.xr13.xc8.qb)={vdd} v(xarr.xr13.xc9.qb)={vdd} v(xarr.xr13.xc10.qb)={vdd} v(xarr.xr13.xc11.qb)={vdd} v(xarr.xr13.xc12.qb)={vdd} v(xarr.xr13.xc13.qb)={vdd} v(xarr.xr13.xc14.qb)={vdd} v(xarr.xr13.xc15.qb)={vdd}
.ic v(xarr.xr14.xc0.qb)={vdd} v(xarr.xr14.xc1.qb)={vdd} v(xarr.xr14.xc2.qb)={vdd} v(xarr.xr14.xc3.qb)={vdd} v(xarr.xr14.xc4.qb)={vdd} v(xarr.xr14.xc5.qb)={vdd} v(xarr.xr14.xc6.qb)={vdd} v(xarr.xr14.xc7.qb)={vdd}
.ic v(xarr.xr14.xc8.qb)={vdd} v(xarr.xr14.xc9.qb)={vdd} v(xarr.xr14.xc10.qb)={vdd} v(xarr.xr14.xc11.qb)={vdd} v(xarr.xr14.xc12.qb)={vdd} v(xarr.xr14.xc13.qb)={vdd} v(xarr.xr14.xc14.qb)={vdd} v(xarr.xr14.xc15.qb)={vdd}
.ic v(xarr.xr15.xc0.qb)={vdd} v(xarr.xr15.xc1.qb)={vdd} v(xarr.xr15.xc2.qb)={vdd} v(xarr.xr15.xc3.qb)={vdd} v(xarr.xr15.xc4.qb)={vdd} v(xarr.xr15.xc5.qb)={vdd} v(xarr.xr15.xc6.qb)={vdd} v(xarr.xr15.xc7.qb)={vdd}
.ic v(xarr.xr15.xc8.qb)={vdd} v(xarr.xr15.xc9.qb)={vdd} v(xarr.xr15.xc10.qb)={vdd} v(xarr.xr15.xc11.qb)={vdd} v(xarr.xr15.xc12.qb)={vdd} v(xarr.xr15.xc13.qb)={vdd} v(xarr.xr15.xc14.qb)={vdd} v(xarr.xr15.xc15.qb)={vdd}

* generator alone in standby on its own supply, ibias branch included
vsup2 vdd2 0 {vdd}
ib2 ibias2 0 0.2u
xgen2 gndh2 vref ibias2 vdd2 vdd2 0 galram_gndh

.control
set num_threads=1
save v(gndh) v(gndh2) i(vsup2)
tran 0.2n 1.5u
* gndh_140_mv is taken at 140 ns, where the wake bench's first access comes.
meas tran t140 when v(gndh)=0.14 rise=1
meas tran gpk max v(gndh) from=0 to=1.5u
meas tran gend find v(gndh) at=1.5u
meas tran g140 find v(gndh) at=140n
meas tran isb avg i(vsup2) from=0.5u to=1.5u
meas tran g2end find v(gndh2) at=1.5u
let settle_ns = t140*1e9
let gndh_peak_mv = gpk*1e3
let gndh_end_mv = gend*1e3
let gndh_140_mv = g140*1e3
let istby_gen_ua = -isb*1e6
let gndh_stby_end_mv = g2end*1e3
print settle_ns gndh_peak_mv gndh_140_mv gndh_end_mv
print istby_gen_ua gndh_stby_end_mv
.endc
.end
