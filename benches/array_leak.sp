galram array leakage: idle array, wordlines low, bitlines precharged, gndh at 150 mV
* the array alone as the standby bench leaves it, cell sources on 150 mV

vvdd vdd 0 {vdd}
vgndh gndh 0 0.15
vhigh bitline_high 0 {vdd}
vlow bitline_low 0 pwl(0 0 2.5n 0 2.7n {vdd})
vwl wordline 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)

* Every wordline is high for the first 2 ns, so the bitlines write q = 0 in even
* columns and q = 1 in odd ones.
xarray wordline wordline wordline wordline wordline wordline wordline wordline
+ wordline wordline wordline wordline wordline wordline wordline wordline 0
+ bitline_low bitline_high bitline_low bitline_high bitline_low bitline_high bitline_low bitline_high
+ bitline_low bitline_high bitline_low bitline_high bitline_low bitline_high bitline_low bitline_high
+ bitline_high bitline_low bitline_high bitline_low bitline_high bitline_low bitline_high bitline_low
+ bitline_high bitline_low bitline_high bitline_low bitline_high bitline_low bitline_high bitline_low
+ bitline_high vdd gndh 0 galram_array

* Gear integration: under the trapezoidal rule a supply fed straight from a
* source rings from point to point in its current.
.options method=gear

.control
save i(vvdd) i(vhigh) i(vlow) i(vgndh)
optran 1 1 1 0 10u 0
tran 0.1n 60n 0 0.5n
meas tran i_vdd avg i(vvdd) from=30n to=60n
meas tran i_high avg i(vhigh) from=30n to=60n
meas tran i_low avg i(vlow) from=30n to=60n
meas tran i_gndh avg i(vgndh) from=30n to=60n
* leak_ua adds the gndh draw only where gndh would have to feed the array
let ivdd_ua = -(i_vdd + i_high + i_low) * 1e6
let igndh_ua = i_gndh * 1e6
let gndh_feed_ua = -igndh_ua * (igndh_ua lt 0)
let leak_ua = ivdd_ua + gndh_feed_ua
print ivdd_ua igndh_ua leak_ua
.endc
.end
