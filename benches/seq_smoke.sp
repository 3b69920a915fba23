galram sequencer smoke: d_cosim sequencer through its bridges into small loads
* sequencer into 10 fF on every pin, array idle, from seq_smoke.ops

* needs make cosim stim
.model dsrc d_source(input_file="$ROOT/build/stim/seq_smoke.dsrc")
.include $ROOT/benches/seq.inc

vvdd vdd 0 {vdd}
vgndh gndh 0 0.15

* The idle array must be instantiated by name, though no pin reaches it.
xarr 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd gndh 0 galram_array

* 10 fF on each pin: about four 1 fF gate inputs and 30 um of metal2 at 0.2 fF/um
cl_pre_n pre_n 0 10f
cl_wl_en wl_en 0 10f
cl_wen wen 0 10f
cl_ren ren 0 10f
cl_ready ready 0 10f
cl_a0 a0 0 10f
cl_a1 a1 0 10f
cl_a2 a2 0 10f
cl_a3 a3 0 10f
cl_d0 d0 0 10f
cl_d1 d1 0 10f
cl_d2 d2 0 10f
cl_d3 d3 0 10f
cl_d4 d4 0 10f
cl_d5 d5 0 10f
cl_d6 d6 0 10f
cl_d7 d7 0 10f
cl_d8 d8 0 10f
cl_d9 d9 0 10f
cl_d10 d10 0 10f
cl_d11 d11 0 10f
cl_d12 d12 0 10f
cl_d13 d13 0 10f
cl_d14 d14 0 10f
cl_d15 d15 0 10f

.control
* d_source too goes on without its file, so stop the run instead
set silent_fileio
fopen stim_fh $ROOT/build/stim/seq_smoke.dsrc
if $stim_fh < 0
  echo "error: $ROOT/build/stim/seq_smoke.dsrc is missing: run make stim"
  quit 1
end
fclose $stim_fh
unset silent_fileio
set wr_singlescale
set wr_vecnames
save v(clk) v(pre_n) v(wl_en) v(wen) v(ren) v(ready) v(a0) v(a1) v(a2) v(a3) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
* Cap the step at 0.5 ns and let the XSPICE events and bridge edges set their
* own breakpoints. A 20 ps step took 6 min at tt with the idle array.
tran 0.5n 515n
* where the run's time went: parse and expand, operating point, transient
rusage trantime
rusage
* galram.seqcheck: wrong_cycles, t_clk_wl_en_ns (clk to wl_en at the pin,
* t_seq + 1 kOhm x 10 fF), t_out_min_ns and t_out_max_ns over every output edge
wrdata seq_smoke.txt v(clk) v(pre_n) v(wl_en) v(wen) v(ren) v(ready) v(a0) v(a1) v(a2) v(a3) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
.endc
.end
