galram burst: alternating writes and reads at 40 MHz, GNDH and current
* whole macro, sequencer in d_cosim, writes and reads of word 15 from burst.ops

* needs make cosim stim
.model dsrc d_source(input_file="$ROOT/build/stim/burst.dsrc")
.include $ROOT/benches/seq.inc
.include $ROOT/spice/galram.spice
.include $ROOT/build/stim/burst.ic

* supply network, 1 Ohm and 1 nF for the chip's grid
* vmeta joins vdda to vdd, so i(vvdd) is the whole macro's current. It is
* averaged over whole cycles, so the decoupling returns what it lends.
vvdd vsup 0 {vdd}
rvdd vsup vdd 1
cvdd vdd 0 1n
vmeta vdd vdda 0
vvref vref 0 0.15
iibias ibias 0 0.2u

xdut pre_n wl_en wen ren a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ stby vref ibias vdd vdda 0 galram

* q loads, a kit buffer input and 20 fF each
xqb0 q0 0 0 vdd vdd qo0 sky130_fd_sc_hd__buf_1
cq0 q0 0 20f
xqb1 q1 0 0 vdd vdd qo1 sky130_fd_sc_hd__buf_1
cq1 q1 0 20f
xqb2 q2 0 0 vdd vdd qo2 sky130_fd_sc_hd__buf_1
cq2 q2 0 20f
xqb3 q3 0 0 vdd vdd qo3 sky130_fd_sc_hd__buf_1
cq3 q3 0 20f
xqb4 q4 0 0 vdd vdd qo4 sky130_fd_sc_hd__buf_1
cq4 q4 0 20f
xqb5 q5 0 0 vdd vdd qo5 sky130_fd_sc_hd__buf_1
cq5 q5 0 20f
xqb6 q6 0 0 vdd vdd qo6 sky130_fd_sc_hd__buf_1
cq6 q6 0 20f
xqb7 q7 0 0 vdd vdd qo7 sky130_fd_sc_hd__buf_1
cq7 q7 0 20f
xqb8 q8 0 0 vdd vdd qo8 sky130_fd_sc_hd__buf_1
cq8 q8 0 20f
xqb9 q9 0 0 vdd vdd qo9 sky130_fd_sc_hd__buf_1
cq9 q9 0 20f
xqb10 q10 0 0 vdd vdd qo10 sky130_fd_sc_hd__buf_1
cq10 q10 0 20f
xqb11 q11 0 0 vdd vdd qo11 sky130_fd_sc_hd__buf_1
cq11 q11 0 20f
xqb12 q12 0 0 vdd vdd qo12 sky130_fd_sc_hd__buf_1
cq12 q12 0 20f
xqb13 q13 0 0 vdd vdd qo13 sky130_fd_sc_hd__buf_1
cq13 q13 0 20f
xqb14 q14 0 0 vdd vdd qo14 sky130_fd_sc_hd__buf_1
cq14 q14 0 20f
xqb15 q15 0 0 vdd vdd qo15 sky130_fd_sc_hd__buf_1
cq15 q15 0 20f

.control
set silent_fileio
fopen stim_fh $ROOT/build/stim/burst.dsrc
if $stim_fh < 0
  echo "error: $ROOT/build/stim/burst.dsrc is missing: run make stim"
  quit 1
end
fclose $stim_fh
unset silent_fileio
set wr_singlescale
set wr_vecnames
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.gndh) i(vvdd)
* word 15, sae and bitlines for flip_margin_ns and split_mv
save v(xdut.wl15) v(xdut.sae)
save v(xdut.bl0) v(xdut.blb0) v(xdut.xarray.xr15_xc0_q) v(xdut.xarray.xr15_xc0_qb)
save v(xdut.bl1) v(xdut.blb1) v(xdut.xarray.xr15_xc1_q) v(xdut.xarray.xr15_xc1_qb)
save v(xdut.bl2) v(xdut.blb2) v(xdut.xarray.xr15_xc2_q) v(xdut.xarray.xr15_xc2_qb)
save v(xdut.bl3) v(xdut.blb3) v(xdut.xarray.xr15_xc3_q) v(xdut.xarray.xr15_xc3_qb)
save v(xdut.bl4) v(xdut.blb4) v(xdut.xarray.xr15_xc4_q) v(xdut.xarray.xr15_xc4_qb)
save v(xdut.bl5) v(xdut.blb5) v(xdut.xarray.xr15_xc5_q) v(xdut.xarray.xr15_xc5_qb)
save v(xdut.bl6) v(xdut.blb6) v(xdut.xarray.xr15_xc6_q) v(xdut.xarray.xr15_xc6_qb)
save v(xdut.bl7) v(xdut.blb7) v(xdut.xarray.xr15_xc7_q) v(xdut.xarray.xr15_xc7_qb)
save v(xdut.bl8) v(xdut.blb8) v(xdut.xarray.xr15_xc8_q) v(xdut.xarray.xr15_xc8_qb)
save v(xdut.bl9) v(xdut.blb9) v(xdut.xarray.xr15_xc9_q) v(xdut.xarray.xr15_xc9_qb)
save v(xdut.bl10) v(xdut.blb10) v(xdut.xarray.xr15_xc10_q) v(xdut.xarray.xr15_xc10_qb)
save v(xdut.bl11) v(xdut.blb11) v(xdut.xarray.xr15_xc11_q) v(xdut.xarray.xr15_xc11_qb)
save v(xdut.bl12) v(xdut.blb12) v(xdut.xarray.xr15_xc12_q) v(xdut.xarray.xr15_xc12_qb)
save v(xdut.bl13) v(xdut.blb13) v(xdut.xarray.xr15_xc13_q) v(xdut.xarray.xr15_xc13_qb)
save v(xdut.bl14) v(xdut.blb14) v(xdut.xarray.xr15_xc14_q) v(xdut.xarray.xr15_xc14_qb)
save v(xdut.bl15) v(xdut.blb15) v(xdut.xarray.xr15_xc15_q) v(xdut.xarray.xr15_xc15_qb)
* Turn off ngspice's transient operating point, so that a failed operating
* point stops the run instead of going on from an unsettled state.
optran 1 1 1 0 10u 0
tran 0.5n 340n
* where the run's time went: parse and expand, operating point, transient
rusage trantime
rusage
* galram.burst: access_ns (clk to the last q bit at 50 %, worst read),
* gndh_min_mv and gndh_max_mv from the first access, iavg_ua over whole cycles
wrdata burst.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.gndh) i(vvdd)
+ v(xdut.wl15) v(xdut.sae)
+ v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7) v(xdut.bl8) v(xdut.bl9) v(xdut.bl10) v(xdut.bl11) v(xdut.bl12) v(xdut.bl13) v(xdut.bl14) v(xdut.bl15)
+ v(xdut.blb0) v(xdut.blb1) v(xdut.blb2) v(xdut.blb3) v(xdut.blb4) v(xdut.blb5) v(xdut.blb6) v(xdut.blb7) v(xdut.blb8) v(xdut.blb9) v(xdut.blb10) v(xdut.blb11) v(xdut.blb12) v(xdut.blb13) v(xdut.blb14) v(xdut.blb15)
+ v(xdut.xarray.xr15_xc0_q) v(xdut.xarray.xr15_xc1_q) v(xdut.xarray.xr15_xc2_q) v(xdut.xarray.xr15_xc3_q) v(xdut.xarray.xr15_xc4_q) v(xdut.xarray.xr15_xc5_q) v(xdut.xarray.xr15_xc6_q) v(xdut.xarray.xr15_xc7_q)
+ v(xdut.xarray.xr15_xc8_q) v(xdut.xarray.xr15_xc9_q) v(xdut.xarray.xr15_xc10_q) v(xdut.xarray.xr15_xc11_q) v(xdut.xarray.xr15_xc12_q) v(xdut.xarray.xr15_xc13_q) v(xdut.xarray.xr15_xc14_q) v(xdut.xarray.xr15_xc15_q)
+ v(xdut.xarray.xr15_xc0_qb) v(xdut.xarray.xr15_xc1_qb) v(xdut.xarray.xr15_xc2_qb) v(xdut.xarray.xr15_xc3_qb) v(xdut.xarray.xr15_xc4_qb) v(xdut.xarray.xr15_xc5_qb) v(xdut.xarray.xr15_xc6_qb) v(xdut.xarray.xr15_xc7_qb)
+ v(xdut.xarray.xr15_xc8_qb) v(xdut.xarray.xr15_xc9_qb) v(xdut.xarray.xr15_xc10_qb) v(xdut.xarray.xr15_xc11_qb) v(xdut.xarray.xr15_xc12_qb) v(xdut.xarray.xr15_xc13_qb) v(xdut.xarray.xr15_xc14_qb) v(xdut.xarray.xr15_xc15_qb)
shell sh $ROOT/benches/peak_memory.sh
.endc
.end
