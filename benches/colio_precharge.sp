galram colio precharge: a written pair restored once pre_n falls, on the array's bitline load
* Every column is written (d even 0, odd 1), done ends the write, wle falls and
* then pre_n falls at the pin. Columns 0 and 1 sit farthest from the pchb driver.

vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
vgndh gndh 0 0.15

* pins through the sequencer's output resistance, 0.2 ns edges
vpre pre_n_src 0 pwl(0 0 1n 0 1.2n {vdd} 5n {vdd} 5.2n 0)
vwen wen_src 0 pwl(0 0 0.5n 0 0.7n {vdd})
vwle wle_src 0 pwl(0 0 1.5n 0 1.7n {vdd} 4.5n {vdd} 4.7n 0)
vdone done_src 0 pwl(0 0 4n 0 4.2n {vdd})
rpre pre_n_src pre_n 1k
rwen wen_src wen 1k
rwle wle_src wle 1k
rdone done_src done 1k
vd1 data_one 0 {vdd}
rd0 0 d0 1k
rd1 data_one d1 1k
rd2 0 d2 1k
rd3 data_one d3 1k
rd4 0 d4 1k
rd5 data_one d5 1k
rd6 0 d6 1k
rd7 data_one d7 1k
rd8 0 d8 1k
rd9 data_one d9 1k
rd10 0 d10 1k
rd11 data_one d11 1k
rd12 0 d12 1k
rd13 data_one d13 1k
rd14 0 d14 1k
rd15 data_one d15 1k

xdut pre_n wen done wle d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ rbl vdd vdda 0 galram_colio

* A bitline as the array's extraction leaves it: 5.8 fF of wire and the 16
* cells' pass gates, off, half of them on a stored 0 (gndh) and half on a 1.
* The SA's isolation pfet is on (sae low) and carries its latch node, about
* 8 fF with the buffers, along.
.subckt bitline_load line gndh one vdd
cwire line 0 5.8f
xpg0 line 0 gndh 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34
xpg1 line 0 one 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34
xpg2 line 0 gndh 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34
xpg3 line 0 one 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34
xpg4 line 0 gndh 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34
xpg5 line 0 one 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34
xpg6 line 0 gndh 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34
xpg7 line 0 one 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34
xpg8 line 0 gndh 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34
xpg9 line 0 one 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34
xpg10 line 0 gndh 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34
xpg11 line 0 one 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34
xpg12 line 0 gndh 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34
xpg13 line 0 one 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34
xpg14 line 0 gndh 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34
xpg15 line 0 one 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34
xiso line 0 latch vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
clatch latch 0 8f
.ends bitline_load

* columns 0 and 1 carry the array's bitline load
xl0 bl0 gndh vdda vdd bitline_load
xl1 blb0 gndh vdda vdd bitline_load
xl2 bl1 gndh vdda vdd bitline_load
xl3 blb1 gndh vdda vdd bitline_load

* crossings as zeros: wgob and pre_n at vdd/2, the lower line of a pair at vdd - 10 mV
bwgob wgob_mid 0 v=v(xdut.wgob) - 0.5 * {vdd}
bpre pre_mid 0 v=v(pre_n) - 0.5 * {vdd}
brec0 back0 0 v=min(v(bl0), v(blb0)) + 0.01 - {vdd}
brec1 back1 0 v=min(v(bl1), v(blb1)) + 0.01 - {vdd}

.control
save v(pre_n) v(bl0) v(blb0) v(bl1) v(blb1) v(wgob_mid) v(pre_mid) v(back0) v(back1)
tran 2p 10n
meas tran t_wgob when v(wgob_mid)=0 fall=1
meas tran t_written when v(bl0)=0.11 fall=1
meas tran t_pre when v(pre_mid)=0 fall=1
meas tran t_back0 when v(back0)=0 rise=1 td=5n
meas tran t_back1 when v(back1)=0 rise=1 td=5n
meas tran bl0_back find v(bl0) at=t_back0
meas tran blb0_back find v(blb0) at=t_back0
meas tran bl1_back find v(bl1) at=t_back1
meas tran blb1_back find v(blb1) at=t_back1
let write_ns = (t_written - t_wgob) * 1e9
let precharge_ns = (max(t_back0, t_back1) - t_pre) * 1e9
let split_mv = max(abs(bl0_back - blb0_back), abs(bl1_back - blb1_back)) * 1e3
print write_ns precharge_ns split_mv
.endc
.end
