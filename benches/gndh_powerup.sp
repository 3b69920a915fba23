galram gndh_powerup: GNDH at power-up, vdd and the ibias source rising from 0 V
* the active generator (stby low, as the power-up rule requires) loaded by the
* idle array, as in gndh_settle

vsup vdda 0 pwl(0 0 1u {vdd})
vref vref 0 0.15
* vdd and the ibias source rise together over 1 us. The source sinks 0.2 uA
* like an nfet mirror's output, so it loses its current as ibias nears 0 V
* instead of driving the pin negative while vdd is still low.
vramp ramp 0 pwl(0 0 1u 1)
bib ibias 0 i = 0.2u*v(ramp)*tanh(v(ibias)/0.05)
xgen gndh vref ibias 0 vdda 0 galram_gndh
xarr 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda gndh 0 galram_array

* Every cell and dummy-row cell stores 0, qb tied to vdda by a 0 V source. A
* real cell falls into one state during the ramp, but the symmetric simulated
* latches would stay at their metastable midpoint, about 7 uA a cell into gndh.
vq0_0 xarr.xr0.xc0.qb vdda 0
vq0_1 xarr.xr0.xc1.qb vdda 0
vq0_2 xarr.xr0.xc2.qb vdda 0
vq0_3 xarr.xr0.xc3.qb vdda 0
vq0_4 xarr.xr0.xc4.qb vdda 0
vq0_5 xarr.xr0.xc5.qb vdda 0
vq0_6 xarr.xr0.xc6.qb vdda 0
vq0_7 xarr.xr0.xc7.qb vdda 0
vq0_8 xarr.xr0.xc8.qb vdda 0
vq0_9 xarr.xr0.xc9.qb vdda 0
vq0_10 xarr.xr0.xc10.qb vdda 0
vq0_11 xarr.xr0.xc11.qb vdda 0
vq0_12 xarr.xr0.xc12.qb vdda 0
vq0_13 xarr.xr0.xc13.qb vdda 0
vq0_14 xarr.xr0.xc14.qb vdda 0
vq0_15 xarr.xr0.xc15.qb vdda 0
vq1_0 xarr.xr1.xc0.qb vdda 0
vq1_1 xarr.xr1.xc1.qb vdda 0
vq1_2 xarr.xr1.xc2.qb vdda 0
vq1_3 xarr.xr1.xc3.qb vdda 0
vq1_4 xarr.xr1.xc4.qb vdda 0
vq1_5 xarr.xr1.xc5.qb vdda 0
vq1_6 xarr.xr1.xc6.qb vdda 0
vq1_7 xarr.xr1.xc7.qb vdda 0
vq1_8 xarr.xr1.xc8.qb vdda 0
vq1_9 xarr.xr1.xc9.qb vdda 0
vq1_10 xarr.xr1.xc10.qb vdda 0
vq1_11 xarr.xr1.xc11.qb vdda 0
vq1_12 xarr.xr1.xc12.qb vdda 0
vq1_13 xarr.xr1.xc13.qb vdda 0
vq1_14 xarr.xr1.xc14.qb vdda 0
vq1_15 xarr.xr1.xc15.qb vdda 0
vq2_0 xarr.xr2.xc0.qb vdda 0
vq2_1 xarr.xr2.xc1.qb vdda 0
vq2_2 xarr.xr2.xc2.qb vdda 0
vq2_3 xarr.xr2.xc3.qb vdda 0
vq2_4 xarr.xr2.xc4.qb vdda 0
vq2_5 xarr.xr2.xc5.qb vdda 0
vq2_6 xarr.xr2.xc6.qb vdda 0
vq2_7 xarr.xr2.xc7.qb vdda 0
vq2_8 xarr.xr2.xc8.qb vdda 0
vq2_9 xarr.xr2.xc9.qb vdda 0
vq2_10 xarr.xr2.xc10.qb vdda 0
vq2_11 xarr.xr2.xc11.qb vdda 0
vq2_12 xarr.xr2.xc12.qb vdda 0
vq2_13 xarr.xr2.xc13.qb vdda 0
vq2_14 xarr.xr2.xc14.qb vdda 0
vq2_15 xarr.xr2.xc15.qb vdda 0
vq3_0 xarr.xr3.xc0.qb vdda 0
vq3_1 xarr.xr3.xc1.qb vdda 0
vq3_2 xarr.xr3.xc2.qb vdda 0
vq3_3 xarr.xr3.xc3.qb vdda 0
vq3_4 xarr.xr3.xc4.qb vdda 0
vq3_5 xarr.xr3.xc5.qb vdda 0
vq3_6 xarr.xr3.xc6.qb vdda 0
vq3_7 xarr.xr3.xc7.qb vdda 0
vq3_8 xarr.xr3.xc8.qb vdda 0
vq3_9 xarr.xr3.xc9.qb vdda 0
vq3_10 xarr.xr3.xc10.qb vdda 0
vq3_11 xarr.xr3.xc11.qb vdda 0
vq3_12 xarr.xr3.xc12.qb vdda 0
vq3_13 xarr.xr3.xc13.qb vdda 0
vq3_14 xarr.xr3.xc14.qb vdda 0
vq3_15 xarr.xr3.xc15.qb vdda 0
vq4_0 xarr.xr4.xc0.qb vdda 0
vq4_1 xarr.xr4.xc1.qb vdda 0
vq4_2 xarr.xr4.xc2.qb vdda 0
vq4_3 xarr.xr4.xc3.qb vdda 0
vq4_4 xarr.xr4.xc4.qb vdda 0
vq4_5 xarr.xr4.xc5.qb vdda 0
vq4_6 xarr.xr4.xc6.qb vdda 0
vq4_7 xarr.xr4.xc7.qb vdda 0
vq4_8 xarr.xr4.xc8.qb vdda 0
vq4_9 xarr.xr4.xc9.qb vdda 0
vq4_10 xarr.xr4.xc10.qb vdda 0
vq4_11 xarr.xr4.xc11.qb vdda 0
vq4_12 xarr.xr4.xc12.qb vdda 0
vq4_13 xarr.xr4.xc13.qb vdda 0
vq4_14 xarr.xr4.xc14.qb vdda 0
vq4_15 xarr.xr4.xc15.qb vdda 0
vq5_0 xarr.xr5.xc0.qb vdda 0
vq5_1 xarr.xr5.xc1.qb vdda 0
vq5_2 xarr.xr5.xc2.qb vdda 0
vq5_3 xarr.xr5.xc3.qb vdda 0
vq5_4 xarr.xr5.xc4.qb vdda 0
vq5_5 xarr.xr5.xc5.qb vdda 0
vq5_6 xarr.xr5.xc6.qb vdda 0
vq5_7 xarr.xr5.xc7.qb vdda 0
vq5_8 xarr.xr5.xc8.qb vdda 0
vq5_9 xarr.xr5.xc9.qb vdda 0
vq5_10 xarr.xr5.xc10.qb vdda 0
vq5_11 xarr.xr5.xc11.qb vdda 0
vq5_12 xarr.xr5.xc12.qb vdda 0
vq5_13 xarr.xr5.xc13.qb vdda 0
vq5_14 xarr.xr5.xc14.qb vdda 0
vq5_15 xarr.xr5.xc15.qb vdda 0
vq6_0 xarr.xr6.xc0.qb vdda 0
vq6_1 xarr.xr6.xc1.qb vdda 0
vq6_2 xarr.xr6.xc2.qb vdda 0
vq6_3 xarr.xr6.xc3.qb vdda 0
vq6_4 xarr.xr6.xc4.qb vdda 0
vq6_5 xarr.xr6.xc5.qb vdda 0
vq6_6 xarr.xr6.xc6.qb vdda 0
vq6_7 xarr.xr6.xc7.qb vdda 0
vq6_8 xarr.xr6.xc8.qb vdda 0
vq6_9 xarr.xr6.xc9.qb vdda 0
vq6_10 xarr.xr6.xc10.qb vdda 0
vq6_11 xarr.xr6.xc11.qb vdda 0
vq6_12 xarr.xr6.xc12.qb vdda 0
vq6_13 xarr.xr6.xc13.qb vdda 0
vq6_14 xarr.xr6.xc14.qb vdda 0
vq6_15 xarr.xr6.xc15.qb vdda 0
vq7_0 xarr.xr7.xc0.qb vdda 0
vq7_1 xarr.xr7.xc1.qb vdda 0
vq7_2 xarr.xr7.xc2.qb vdda 0
vq7_3 xarr.xr7.xc3.qb vdda 0
vq7_4 xarr.xr7.xc4.qb vdda 0
vq7_5 xarr.xr7.xc5.qb vdda 0
vq7_6 xarr.xr7.xc6.qb vdda 0
vq7_7 xarr.xr7.xc7.qb vdda 0
vq7_8 xarr.xr7.xc8.qb vdda 0
vq7_9 xarr.xr7.xc9.qb vdda 0
vq7_10 xarr.xr7.xc10.qb vdda 0
vq7_11 xarr.xr7.xc11.qb vdda 0
vq7_12 xarr.xr7.xc12.qb vdda 0
vq7_13 xarr.xr7.xc13.qb vdda 0
vq7_14 xarr.xr7.xc14.qb vdda 0
vq7_15 xarr.xr7.xc15.qb vdda 0
vq8_0 xarr.xr8.xc0.qb vdda 0
vq8_1 xarr.xr8.xc1.qb vdda 0
vq8_2 xarr.xr8.xc2.qb vdda 0
vq8_3 xarr.xr8.xc3.qb vdda 0
vq8_4 xarr.xr8.xc4.qb vdda 0
vq8_5 xarr.xr8.xc5.qb vdda 0
vq8_6 xarr.xr8.xc6.qb vdda 0
vq8_7 xarr.xr8.xc7.qb vdda 0
vq8_8 xarr.xr8.xc8.qb vdda 0
vq8_9 xarr.xr8.xc9.qb vdda 0
vq8_10 xarr.xr8.xc10.qb vdda 0
vq8_11 xarr.xr8.xc11.qb vdda 0
vq8_12 xarr.xr8.xc12.qb vdda 0
vq8_13 xarr.xr8.xc13.qb vdda 0
vq8_14 xarr.xr8.xc14.qb vdda 0
vq8_15 xarr.xr8.xc15.qb vdda 0
vq9_0 xarr.xr9.xc0.qb vdda 0
vq9_1 xarr.xr9.xc1.qb vdda 0
vq9_2 xarr.xr9.xc2.qb vdda 0
vq9_3 xarr.xr9.xc3.qb vdda 0
vq9_4 xarr.xr9.xc4.qb vdda 0
vq9_5 xarr.xr9.xc5.qb vdda 0
vq9_6 xarr.xr9.xc6.qb vdda 0
vq9_7 xarr.xr9.xc7.qb vdda 0
vq9_8 xarr.xr9.xc8.qb vdda 0
vq9_9 xarr.xr9.xc9.qb vdda 0
vq9_10 xarr.xr9.xc10.qb vdda 0
vq9_11 xarr.xr9.xc11.qb vdda 0
vq9_12 xarr.xr9.xc12.qb vdda 0
vq9_13 xarr.xr9.xc13.qb vdda 0
vq9_14 xarr.xr9.xc14.qb vdda 0
vq9_15 xarr.xr9.xc15.qb vdda 0
vq10_0 xarr.xr10.xc0.qb vdda 0
vq10_1 xarr.xr10.xc1.qb vdda 0
vq10_2 xarr.xr10.xc2.qb vdda 0
vq10_3 xarr.xr10.xc3.qb vdda 0
vq10_4 xarr.xr10.xc4.qb vdda 0
vq10_5 xarr.xr10.xc5.qb vdda 0
vq10_6 xarr.xr10.xc6.qb vdda 0
vq10_7 xarr.xr10.xc7.qb vdda 0
vq10_8 xarr.xr10.xc8.qb vdda 0
vq10_9 xarr.xr10.xc9.qb vdda 0
vq10_10 xarr.xr10.xc10.qb vdda 0
vq10_11 xarr.xr10.xc11.qb vdda 0
vq10_12 xarr.xr10.xc12.qb vdda 0
vq10_13 xarr.xr10.xc13.qb vdda 0
vq10_14 xarr.xr10.xc14.qb vdda 0
vq10_15 xarr.xr10.xc15.qb vdda 0
vq11_0 xarr.xr11.xc0.qb vdda 0
vq11_1 xarr.xr11.xc1.qb vdda 0
vq11_2 xarr.xr11.xc2.qb vdda 0
vq11_3 xarr.xr11.xc3.qb vdda 0
vq11_4 xarr.xr11.xc4.qb vdda 0
vq11_5 xarr.xr11.xc5.qb vdda 0
vq11_6 xarr.xr11.xc6.qb vdda 0
vq11_7 xarr.xr11.xc7.qb vdda 0
vq11_8 xarr.xr11.xc8.qb vdda 0
vq11_9 xarr.xr11.xc9.qb vdda 0
vq11_10 xarr.xr11.xc10.qb vdda 0
vq11_11 xarr.xr11.xc11.qb vdda 0
vq11_12 xarr.xr11.xc12.qb vdda 0
vq11_13 xarr.xr11.xc13.qb vdda 0
vq11_14 xarr.xr11.xc14.qb vdda 0
vq11_15 xarr.xr11.xc15.qb vdda 0
vq12_0 xarr.xr12.xc0.qb vdda 0
vq12_1 xarr.xr12.xc1.qb vdda 0
vq12_2 xarr.xr12.xc2.qb vdda 0
vq12_3 xarr.xr12.xc3.qb vdda 0
vq12_4 xarr.xr12.xc4.qb vdda 0
vq12_5 xarr.xr12.xc5.qb vdda 0
vq12_6 xarr.xr12.xc6.qb vdda 0
vq12_7 xarr.xr12.xc7.qb vdda 0
vq12_8 xarr.xr12.xc8.qb vdda 0
vq12_9 xarr.xr12.xc9.qb vdda 0
vq12_10 xarr.xr12.xc10.qb vdda 0
vq12_11 xarr.xr12.xc11.qb vdda 0
vq12_12 xarr.xr12.xc12.qb vdda 0
vq12_13 xarr.xr12.xc13.qb vdda 0
vq12_14 xarr.xr12.xc14.qb vdda 0
vq12_15 xarr.xr12.xc15.qb vdda 0
vq13_0 xarr.xr13.xc0.qb vdda 0
vq13_1 xarr.xr13.xc1.qb vdda 0
vq13_2 xarr.xr13.xc2.qb vdda 0
vq13_3 xarr.xr13.xc3.qb vdda 0
vq13_4 xarr.xr13.xc4.qb vdda 0
vq13_5 xarr.xr13.xc5.qb vdda 0
vq13_6 xarr.xr13.xc6.qb vdda 0
vq13_7 xarr.xr13.xc7.qb vdda 0
vq13_8 xarr.xr13.xc8.qb vdda 0
vq13_9 xarr.xr13.xc9.qb vdda 0
vq13_10 xarr.xr13.xc10.qb vdda 0
vq13_11 xarr.xr13.xc11.qb vdda 0
vq13_12 xarr.xr13.xc12.qb vdda 0
vq13_13 xarr.xr13.xc13.qb vdda 0
vq13_14 xarr.xr13.xc14.qb vdda 0
vq13_15 xarr.xr13.xc15.qb vdda 0
vq14_0 xarr.xr14.xc0.qb vdda 0
vq14_1 xarr.xr14.xc1.qb vdda 0
vq14_2 xarr.xr14.xc2.qb vdda 0
vq14_3 xarr.xr14.xc3.qb vdda 0
vq14_4 xarr.xr14.xc4.qb vdda 0
vq14_5 xarr.xr14.xc5.qb vdda 0
vq14_6 xarr.xr14.xc6.qb vdda 0
vq14_7 xarr.xr14.xc7.qb vdda 0
vq14_8 xarr.xr14.xc8.qb vdda 0
vq14_9 xarr.xr14.xc9.qb vdda 0
vq14_10 xarr.xr14.xc10.qb vdda 0
vq14_11 xarr.xr14.xc11.qb vdda 0
vq14_12 xarr.xr14.xc12.qb vdda 0
vq14_13 xarr.xr14.xc13.qb vdda 0
vq14_14 xarr.xr14.xc14.qb vdda 0
vq14_15 xarr.xr14.xc15.qb vdda 0
vq15_0 xarr.xr15.xc0.qb vdda 0
vq15_1 xarr.xr15.xc1.qb vdda 0
vq15_2 xarr.xr15.xc2.qb vdda 0
vq15_3 xarr.xr15.xc3.qb vdda 0
vq15_4 xarr.xr15.xc4.qb vdda 0
vq15_5 xarr.xr15.xc5.qb vdda 0
vq15_6 xarr.xr15.xc6.qb vdda 0
vq15_7 xarr.xr15.xc7.qb vdda 0
vq15_8 xarr.xr15.xc8.qb vdda 0
vq15_9 xarr.xr15.xc9.qb vdda 0
vq15_10 xarr.xr15.xc10.qb vdda 0
vq15_11 xarr.xr15.xc11.qb vdda 0
vq15_12 xarr.xr15.xc12.qb vdda 0
vq15_13 xarr.xr15.xc13.qb vdda 0
vq15_14 xarr.xr15.xc14.qb vdda 0
vq15_15 xarr.xr15.xc15.qb vdda 0
vqd0 xarr.xdrow.xd0.qb vdda 0
vqd1 xarr.xdrow.xd1.qb vdda 0
vqd2 xarr.xdrow.xd2.qb vdda 0
vqd3 xarr.xdrow.xd3.qb vdda 0
vqd4 xarr.xdrow.xd4.qb vdda 0
vqd5 xarr.xdrow.xd5.qb vdda 0
vqd6 xarr.xdrow.xd6.qb vdda 0
vqd7 xarr.xdrow.xd7.qb vdda 0
vqd8 xarr.xdrow.xd8.qb vdda 0
vqd9 xarr.xdrow.xd9.qb vdda 0
vqd10 xarr.xdrow.xd10.qb vdda 0
vqd11 xarr.xdrow.xd11.qb vdda 0
vqd12 xarr.xdrow.xd12.qb vdda 0
vqd13 xarr.xdrow.xd13.qb vdda 0
vqd14 xarr.xdrow.xd14.qb vdda 0
vqd15 xarr.xdrow.xd15.qb vdda 0

.control
set num_threads=1
save v(gndh) v(ibias)
tran 10n 20u 0 20n
let outw = (v(gndh) lt 0.11) or (v(gndh) gt 0.19)
let outs = (v(gndh) lt 0.145) or (v(gndh) gt 0.155)
let last = length(outw) - 1
if (outw[last] > 0.5) | (outs[last] > 0.5)
  echo "error: gndh is not settled at 150 mV by the end of the run"
else
  meas tran tw when outw=0.5 fall=LAST
  meas tran ts when outs=0.5 fall=LAST
  meas tran gpk max v(gndh) from=0 to=20u
  meas tran gend find v(gndh) at=20u
  meas tran ibend find v(ibias) at=20u
  * from the end of the ramp, last entry into 110-190 mV and into 145-155 mV
  let gndh_window_us = (tw - 1u)*1e6
  let gndh_settle_us = (ts - 1u)*1e6
  let gndh_peak_mv = gpk*1e3
  let gndh_end_mv = gend*1e3
  let ibias_end_v = ibend
  print gndh_window_us gndh_settle_us gndh_peak_mv gndh_end_mv ibias_end_v
end
.endc
.end
