* galram: 16 x 16 SRAM macro with dual-ground write assist

.subckt galram pre_n wl_en wen ren a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ stby vref ibias vdd vdda vss
xrowdec a0 a1 a2 a3 wl_en done
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl wle vdd vss galram_rowdec
* vdda feeds the array, both precharges and the generator, so that the standby
* current of the array and the generator is measured on vdda alone.
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ rbl vdda gndh vss galram_array
xcolio pre_n wen done wle
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ rbl vdd vdda vss galram_colio
xsa sae
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss galram_sa
xrtimer rbl ren done sae vdd vss galram_rtimer
* The leaves abut, so their extractions carry every wire but the strap that
* takes done from the column periphery's left end up to the decoder's pin,
* about 12 um of met2.
cdone_strap done vss 3f
* gndh is an inner net, probed as xdut.gndh in the benches
xgndh gndh vref ibias stby vdda vss galram_gndh
.ends galram
