galram wake: gndh from 0 V after reset and standby exits, accesses from ready
* whole macro, sequencer in d_cosim, 29 cycles of wake.ops at 40 MHz

* needs make cosim stim
.model dsrc d_source(input_file="$ROOT/build/stim/wake.dsrc")
.include $ROOT/benches/seq.inc
.include $ROOT/spice/galram.spice
.include $ROOT/build/stim/wake.ic

* The stimulus file gives gndh a 150 mV nodeset for the other decks. This deck
* holds it at 0 V for the operating point instead, with vdd and ibias already up.
.ic v(xdut.gndh)=0

* supply network, 1 Ohm and 1 nF for the chip's grid on each supply
vvdd vsup 0 {vdd}
rvdd vsup vdd 1
cvdd vdd 0 1n
vvdda vsupa 0 {vdd}
rvdda vsupa vdda 1
cvdda vdda 0 1n
vvref vref 0 0.15
iibias ibias 0 0.2u

xdut pre_n wl_en wen ren a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ stby vref ibias vdd vdda 0 galram

* q loads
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
fopen stim_fh $ROOT/build/stim/wake.dsrc
if $stim_fh < 0
  echo "error: $ROOT/build/stim/wake.dsrc is missing: run make stim"
  quit 1
end
fclose $stim_fh
unset silent_fileio
set wr_singlescale
set wr_vecnames
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.gndh)
* Turn off ngspice's transient operating point, so that a failed operating
* point stops the run instead of going on from an unsettled state.
optran 1 1 1 0 10u 0
tran 0.5n 740n
* where the run's time went: parse and expand, operating point, transient
rusage trantime
rusage
* galram.pattern: errors, bits_checked, q_changes_in_writes, q_margin_mv, and
* gndh_min_mv and gndh_max_mv from the first access, standby included
wrdata wake.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.gndh)
shell sh $ROOT/benches/peak_memory.sh
.endc
.end
