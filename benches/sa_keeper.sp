galram sa_keeper: the idle sense amplifiers' output keepers through a read and two writes
* the block alone, sae low through the writes, margin of each keeper against its own trip

* One column's bitline pair as the column periphery drives it: precharge and
* equalize on pchb, the cross-coupled bitline keepers, a 1.5 um write driver on
* each line, and a read pull-down standing for the selected cell. Each line
* carries 5.8 fF of wire and the 16 cells' pass gates, off, lumped into one.
.subckt pair bl blb pchb wbl wblb rbl rblb vdd vss
xpre1 bl pchb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpre2 blb pchb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xeq bl pchb blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp1 bl blb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp2 blb bl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwd1 bl wbl vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwd2 blb wblb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrd1 bl rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrd2 blb rblb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpass1 bl vss vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=22.7 ps=22.7
xpass2 blb vss vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=22.7 ps=22.7
cw1 bl vss 5.8f
cw2 blb vss 5.8f
.ends pair

vvdd vdd 0 {vdd}

* A read from 1 ns sets every keeper and leaves both stacks' inner nodes at
* vss, the worst start for a write. Two write cycles follow with sae low. Each
* pulls one line of every pair to 0 V for 2 ns, and the line then floats low
* until precharge returns, as after done, 9 ns on in all.
vpch pchb_src 0 pwl(0 0 1n 0 1.1n {vdd} 4.2n {vdd} 4.3n 0 6n 0 6.1n {vdd} 15n {vdd} 15.1n 0
+ 16n 0 16.1n {vdd} 25n {vdd} 25.1n 0)
rpch pchb_src pchb 200
vrd rd 0 pwl(0 0 1.2n 0 1.3n {vdd} 2.6n {vdd} 2.7n 0)
vw1 w1 0 pwl(0 0 6.3n 0 6.4n {vdd} 8.3n {vdd} 8.4n 0)
vw2 w2 0 pwl(0 0 16.3n 0 16.4n {vdd} 18.3n {vdd} 18.4n 0)

* sae from a kit buffer, about the timer's last stage
vsaein saein 0 pwl(0 0 2.5n 0 2.7n {vdd} 4.0n {vdd} 4.2n 0)
rsaein saein saebuf 1k
xsaedrv saebuf 0 0 vdd vdd sae sky130_fd_sc_hd__buf_8

* Columns 0-7 read a 1 (blb pulled), 8-15 a 0. Within each half, four columns
* write bl low first and four write blb low first.
xp0 bl0 blb0 pchb w1 w2 0 rd vdd 0 pair
xp1 bl1 blb1 pchb w1 w2 0 rd vdd 0 pair
xp2 bl2 blb2 pchb w1 w2 0 rd vdd 0 pair
xp3 bl3 blb3 pchb w1 w2 0 rd vdd 0 pair
xp4 bl4 blb4 pchb w2 w1 0 rd vdd 0 pair
xp5 bl5 blb5 pchb w2 w1 0 rd vdd 0 pair
xp6 bl6 blb6 pchb w2 w1 0 rd vdd 0 pair
xp7 bl7 blb7 pchb w2 w1 0 rd vdd 0 pair
xp8 bl8 blb8 pchb w1 w2 rd 0 vdd 0 pair
xp9 bl9 blb9 pchb w1 w2 rd 0 vdd 0 pair
xp10 bl10 blb10 pchb w1 w2 rd 0 vdd 0 pair
xp11 bl11 blb11 pchb w1 w2 rd 0 vdd 0 pair
xp12 bl12 blb12 pchb w2 w1 rd 0 vdd 0 pair
xp13 bl13 blb13 pchb w2 w1 rd 0 vdd 0 pair
xp14 bl14 blb14 pchb w2 w1 rd 0 vdd 0 pair
xp15 bl15 blb15 pchb w2 w1 rd 0 vdd 0 pair

xsa sae
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 galram_sa

* q loads: a kit buffer input and 20 fF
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

* Trip points: after the writes each keeper inverter's input is forced through
* 1 Ohm from vforce and swept, and its output crossing its input marks the trip.
* A DC sweep, because near its trip the inverter runs in weak inversion at the
* cold corners: a ramp of 25 mV/ns still read it 70-120 mV late. Steps of 20 mV
* gave the trips of a 1 mV sweep within 0.2 mV. The forcing resistors are open
* (1 TOhm) through the writes.
vforce force 0 0
rfh0 xsa.xs0.hold force 1e12
rfh1 xsa.xs1.hold force 1e12
rfh2 xsa.xs2.hold force 1e12
rfh3 xsa.xs3.hold force 1e12
rfh4 xsa.xs4.hold force 1e12
rfh5 xsa.xs5.hold force 1e12
rfh6 xsa.xs6.hold force 1e12
rfh7 xsa.xs7.hold force 1e12
rfh8 xsa.xs8.hold force 1e12
rfh9 xsa.xs9.hold force 1e12
rfh10 xsa.xs10.hold force 1e12
rfh11 xsa.xs11.hold force 1e12
rfh12 xsa.xs12.hold force 1e12
rfh13 xsa.xs13.hold force 1e12
rfh14 xsa.xs14.hold force 1e12
rfh15 xsa.xs15.hold force 1e12
rfb0 xsa.xs0.holdb force 1e12
rfb1 xsa.xs1.holdb force 1e12
rfb2 xsa.xs2.holdb force 1e12
rfb3 xsa.xs3.holdb force 1e12
rfb4 xsa.xs4.holdb force 1e12
rfb5 xsa.xs5.holdb force 1e12
rfb6 xsa.xs6.holdb force 1e12
rfb7 xsa.xs7.holdb force 1e12
rfb8 xsa.xs8.holdb force 1e12
rfb9 xsa.xs9.holdb force 1e12
rfb10 xsa.xs10.holdb force 1e12
rfb11 xsa.xs11.holdb force 1e12
rfb12 xsa.xs12.holdb force 1e12
rfb13 xsa.xs13.holdb force 1e12
rfb14 xsa.xs14.holdb force 1e12
rfb15 xsa.xs15.holdb force 1e12

.csparam vddc={vdd}

.control
save v(sae) v(force)
save v(xsa.xs0.hold) v(xsa.xs0.holdb) v(xsa.xs1.hold) v(xsa.xs1.holdb)
save v(xsa.xs2.hold) v(xsa.xs2.holdb) v(xsa.xs3.hold) v(xsa.xs3.holdb)
save v(xsa.xs4.hold) v(xsa.xs4.holdb) v(xsa.xs5.hold) v(xsa.xs5.holdb)
save v(xsa.xs6.hold) v(xsa.xs6.holdb) v(xsa.xs7.hold) v(xsa.xs7.holdb)
save v(xsa.xs8.hold) v(xsa.xs8.holdb) v(xsa.xs9.hold) v(xsa.xs9.holdb)
save v(xsa.xs10.hold) v(xsa.xs10.holdb) v(xsa.xs11.hold) v(xsa.xs11.holdb)
save v(xsa.xs12.hold) v(xsa.xs12.holdb) v(xsa.xs13.hold) v(xsa.xs13.holdb)
save v(xsa.xs14.hold) v(xsa.xs14.holdb) v(xsa.xs15.hold) v(xsa.xs15.holdb)
save v(q0) v(q8)
save v(xsa.xs0.ns) v(xsa.xs0.nr)
save v(xsa.xs1.ns) v(xsa.xs1.nr)
save v(xsa.xs2.ns) v(xsa.xs2.nr)
save v(xsa.xs3.ns) v(xsa.xs3.nr)
save v(xsa.xs4.ns) v(xsa.xs4.nr)
save v(xsa.xs5.ns) v(xsa.xs5.nr)
save v(xsa.xs6.ns) v(xsa.xs6.nr)
save v(xsa.xs7.ns) v(xsa.xs7.nr)
save v(xsa.xs8.ns) v(xsa.xs8.nr)
save v(xsa.xs9.ns) v(xsa.xs9.nr)
save v(xsa.xs10.ns) v(xsa.xs10.nr)
save v(xsa.xs11.ns) v(xsa.xs11.nr)
save v(xsa.xs12.ns) v(xsa.xs12.nr)
save v(xsa.xs13.ns) v(xsa.xs13.nr)
save v(xsa.xs14.ns) v(xsa.xs14.nr)
save v(xsa.xs15.ns) v(xsa.xs15.nr)
let hold_min = vector(16)
let hold_max = vector(16)
let holdb_min = vector(16)
let holdb_max = vector(16)
let gate_max = vector(16)
let trip_hold = vector(16)
let trip_holdb = vector(16)
tran 20p 27n 0 20p

* lowest and highest level of each keeper node from the first write on
let early = time lt 6n
let hold_min[0] = vecmin(v(xsa.xs0.hold) + 10 * early)
let hold_max[0] = vecmax(v(xsa.xs0.hold) - 10 * early)
let holdb_min[0] = vecmin(v(xsa.xs0.holdb) + 10 * early)
let holdb_max[0] = vecmax(v(xsa.xs0.holdb) - 10 * early)
let hold_min[1] = vecmin(v(xsa.xs1.hold) + 10 * early)
let hold_max[1] = vecmax(v(xsa.xs1.hold) - 10 * early)
let holdb_min[1] = vecmin(v(xsa.xs1.holdb) + 10 * early)
let holdb_max[1] = vecmax(v(xsa.xs1.holdb) - 10 * early)
let hold_min[2] = vecmin(v(xsa.xs2.hold) + 10 * early)
let hold_max[2] = vecmax(v(xsa.xs2.hold) - 10 * early)
let holdb_min[2] = vecmin(v(xsa.xs2.holdb) + 10 * early)
let holdb_max[2] = vecmax(v(xsa.xs2.holdb) - 10 * early)
let hold_min[3] = vecmin(v(xsa.xs3.hold) + 10 * early)
let hold_max[3] = vecmax(v(xsa.xs3.hold) - 10 * early)
let holdb_min[3] = vecmin(v(xsa.xs3.holdb) + 10 * early)
let holdb_max[3] = vecmax(v(xsa.xs3.holdb) - 10 * early)
let hold_min[4] = vecmin(v(xsa.xs4.hold) + 10 * early)
let hold_max[4] = vecmax(v(xsa.xs4.hold) - 10 * early)
let holdb_min[4] = vecmin(v(xsa.xs4.holdb) + 10 * early)
let holdb_max[4] = vecmax(v(xsa.xs4.holdb) - 10 * early)
let hold_min[5] = vecmin(v(xsa.xs5.hold) + 10 * early)
let hold_max[5] = vecmax(v(xsa.xs5.hold) - 10 * early)
let holdb_min[5] = vecmin(v(xsa.xs5.holdb) + 10 * early)
let holdb_max[5] = vecmax(v(xsa.xs5.holdb) - 10 * early)
let hold_min[6] = vecmin(v(xsa.xs6.hold) + 10 * early)
let hold_max[6] = vecmax(v(xsa.xs6.hold) - 10 * early)
let holdb_min[6] = vecmin(v(xsa.xs6.holdb) + 10 * early)
let holdb_max[6] = vecmax(v(xsa.xs6.holdb) - 10 * early)
let hold_min[7] = vecmin(v(xsa.xs7.hold) + 10 * early)
let hold_max[7] = vecmax(v(xsa.xs7.hold) - 10 * early)
let holdb_min[7] = vecmin(v(xsa.xs7.holdb) + 10 * early)
let holdb_max[7] = vecmax(v(xsa.xs7.holdb) - 10 * early)
let hold_min[8] = vecmin(v(xsa.xs8.hold) + 10 * early)
let hold_max[8] = vecmax(v(xsa.xs8.hold) - 10 * early)
let holdb_min[8] = vecmin(v(xsa.xs8.holdb) + 10 * early)
let holdb_max[8] = vecmax(v(xsa.xs8.holdb) - 10 * early)
let hold_min[9] = vecmin(v(xsa.xs9.hold) + 10 * early)
let hold_max[9] = vecmax(v(xsa.xs9.hold) - 10 * early)
let holdb_min[9] = vecmin(v(xsa.xs9.holdb) + 10 * early)
let holdb_max[9] = vecmax(v(xsa.xs9.holdb) - 10 * early)
let hold_min[10] = vecmin(v(xsa.xs10.hold) + 10 * early)
let hold_max[10] = vecmax(v(xsa.xs10.hold) - 10 * early)
let holdb_min[10] = vecmin(v(xsa.xs10.holdb) + 10 * early)
let holdb_max[10] = vecmax(v(xsa.xs10.holdb) - 10 * early)
let hold_min[11] = vecmin(v(xsa.xs11.hold) + 10 * early)
let hold_max[11] = vecmax(v(xsa.xs11.hold) - 10 * early)
let holdb_min[11] = vecmin(v(xsa.xs11.holdb) + 10 * early)
let holdb_max[11] = vecmax(v(xsa.xs11.holdb) - 10 * early)
let hold_min[12] = vecmin(v(xsa.xs12.hold) + 10 * early)
let hold_max[12] = vecmax(v(xsa.xs12.hold) - 10 * early)
let holdb_min[12] = vecmin(v(xsa.xs12.holdb) + 10 * early)
let holdb_max[12] = vecmax(v(xsa.xs12.holdb) - 10 * early)
let hold_min[13] = vecmin(v(xsa.xs13.hold) + 10 * early)
let hold_max[13] = vecmax(v(xsa.xs13.hold) - 10 * early)
let holdb_min[13] = vecmin(v(xsa.xs13.holdb) + 10 * early)
let holdb_max[13] = vecmax(v(xsa.xs13.holdb) - 10 * early)
let hold_min[14] = vecmin(v(xsa.xs14.hold) + 10 * early)
let hold_max[14] = vecmax(v(xsa.xs14.hold) - 10 * early)
let holdb_min[14] = vecmin(v(xsa.xs14.holdb) + 10 * early)
let holdb_max[14] = vecmax(v(xsa.xs14.holdb) - 10 * early)
let hold_min[15] = vecmin(v(xsa.xs15.hold) + 10 * early)
let hold_max[15] = vecmax(v(xsa.xs15.hold) - 10 * early)
let holdb_min[15] = vecmin(v(xsa.xs15.holdb) + 10 * early)
let holdb_max[15] = vecmax(v(xsa.xs15.holdb) - 10 * early)

* how far each column's stacks opened: the higher of ns and nr (the other sits
* at 0 V)
let gate_max[0] = vecmax(v(xsa.xs0.ns) + v(xsa.xs0.nr) - 10 * early)
let gate_max[1] = vecmax(v(xsa.xs1.ns) + v(xsa.xs1.nr) - 10 * early)
let gate_max[2] = vecmax(v(xsa.xs2.ns) + v(xsa.xs2.nr) - 10 * early)
let gate_max[3] = vecmax(v(xsa.xs3.ns) + v(xsa.xs3.nr) - 10 * early)
let gate_max[4] = vecmax(v(xsa.xs4.ns) + v(xsa.xs4.nr) - 10 * early)
let gate_max[5] = vecmax(v(xsa.xs5.ns) + v(xsa.xs5.nr) - 10 * early)
let gate_max[6] = vecmax(v(xsa.xs6.ns) + v(xsa.xs6.nr) - 10 * early)
let gate_max[7] = vecmax(v(xsa.xs7.ns) + v(xsa.xs7.nr) - 10 * early)
let gate_max[8] = vecmax(v(xsa.xs8.ns) + v(xsa.xs8.nr) - 10 * early)
let gate_max[9] = vecmax(v(xsa.xs9.ns) + v(xsa.xs9.nr) - 10 * early)
let gate_max[10] = vecmax(v(xsa.xs10.ns) + v(xsa.xs10.nr) - 10 * early)
let gate_max[11] = vecmax(v(xsa.xs11.ns) + v(xsa.xs11.nr) - 10 * early)
let gate_max[12] = vecmax(v(xsa.xs12.ns) + v(xsa.xs12.nr) - 10 * early)
let gate_max[13] = vecmax(v(xsa.xs13.ns) + v(xsa.xs13.nr) - 10 * early)
let gate_max[14] = vecmax(v(xsa.xs14.ns) + v(xsa.xs14.nr) - 10 * early)
let gate_max[15] = vecmax(v(xsa.xs15.ns) + v(xsa.xs15.nr) - 10 * early)
setplot const

* The read must have set columns 0-7 to q = 1 and 8-15 to q = 0.
let zero = vector(16) gt 7.5
let hold_high = (hold_min + hold_max) / 2 gt vddc / 2
let misread = 16 * mean(abs(hold_high - (1 - zero)))

* trip of the inverter that reads hold (its output holdb): the output falls
* through the input once, between sweep points k - 1 and k
alter rfh0 1
alter rfh1 1
alter rfh2 1
alter rfh3 1
alter rfh4 1
alter rfh5 1
alter rfh6 1
alter rfh7 1
alter rfh8 1
alter rfh9 1
alter rfh10 1
alter rfh11 1
alter rfh12 1
alter rfh13 1
alter rfh14 1
alter rfh15 1
dc vforce 0.2 1.2 20m
let out0 = v(xsa.xs0.holdb)
let out1 = v(xsa.xs1.holdb)
let out2 = v(xsa.xs2.holdb)
let out3 = v(xsa.xs3.holdb)
let out4 = v(xsa.xs4.holdb)
let out5 = v(xsa.xs5.holdb)
let out6 = v(xsa.xs6.holdb)
let out7 = v(xsa.xs7.holdb)
let out8 = v(xsa.xs8.holdb)
let out9 = v(xsa.xs9.holdb)
let out10 = v(xsa.xs10.holdb)
let out11 = v(xsa.xs11.holdb)
let out12 = v(xsa.xs12.holdb)
let out13 = v(xsa.xs13.holdb)
let out14 = v(xsa.xs14.holdb)
let out15 = v(xsa.xs15.holdb)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let d = out{$c} - v(force)
  let k = floor(mean(d gt 0) * length(d) + 0.5)
  let trip_hold[$c] = v(force)[k - 1] + 0.02 * d[k - 1] / (d[k - 1] - d[k])
end
setplot const
alter rfh0 1e12
alter rfh1 1e12
alter rfh2 1e12
alter rfh3 1e12
alter rfh4 1e12
alter rfh5 1e12
alter rfh6 1e12
alter rfh7 1e12
alter rfh8 1e12
alter rfh9 1e12
alter rfh10 1e12
alter rfh11 1e12
alter rfh12 1e12
alter rfh13 1e12
alter rfh14 1e12
alter rfh15 1e12

* trip of the inverter that reads holdb (its output hold)
alter rfb0 1
alter rfb1 1
alter rfb2 1
alter rfb3 1
alter rfb4 1
alter rfb5 1
alter rfb6 1
alter rfb7 1
alter rfb8 1
alter rfb9 1
alter rfb10 1
alter rfb11 1
alter rfb12 1
alter rfb13 1
alter rfb14 1
alter rfb15 1
dc vforce 0.2 1.2 20m
let out0 = v(xsa.xs0.hold)
let out1 = v(xsa.xs1.hold)
let out2 = v(xsa.xs2.hold)
let out3 = v(xsa.xs3.hold)
let out4 = v(xsa.xs4.hold)
let out5 = v(xsa.xs5.hold)
let out6 = v(xsa.xs6.hold)
let out7 = v(xsa.xs7.hold)
let out8 = v(xsa.xs8.hold)
let out9 = v(xsa.xs9.hold)
let out10 = v(xsa.xs10.hold)
let out11 = v(xsa.xs11.hold)
let out12 = v(xsa.xs12.hold)
let out13 = v(xsa.xs13.hold)
let out14 = v(xsa.xs14.hold)
let out15 = v(xsa.xs15.hold)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let d = out{$c} - v(force)
  let k = floor(mean(d gt 0) * length(d) + 0.5)
  let trip_holdb[$c] = v(force)[k - 1] + 0.02 * d[k - 1] / (d[k - 1] - d[k])
end
setplot const

* Margins: a high node's lowest level above its reader's trip, a low node's
* trip above its highest level. hold is high where q = 1 (columns 0-7).
let dip_margin = zero * (holdb_min - trip_holdb) + (1 - zero) * (hold_min - trip_hold)
let rise_margin = zero * (trip_hold - hold_max) + (1 - zero) * (trip_holdb - holdb_max)
let dip_margin_mv = 1000 * vecmin(dip_margin)
let rise_margin_mv = 1000 * vecmin(rise_margin)
let keeper_margin_mv = 1000 * vecmin(dip_margin) * (misread eq 0)
if rise_margin_mv lt dip_margin_mv
  let keeper_margin_mv = rise_margin_mv * (misread eq 0)
end
let stack_gate_mv = 1000 * vecmax(gate_max)
let trip_hold_mv = 1000 * mean(trip_hold)
let trip_holdb_mv = 1000 * mean(trip_holdb)
print misread
print stack_gate_mv
print trip_hold_mv trip_holdb_mv
print dip_margin_mv rise_margin_mv
print keeper_margin_mv
.endc
.end
