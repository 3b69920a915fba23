* galram_sa: 16 latch-type sense amplifiers with PMOS isolation

.subckt sa_col sae bl blb q vdd vss
* isolation
* 0.84/0.15 lets the latch nodes (about 8 fF with the buffers) track the
* bitlines within 50 ps while sae is low.
xi1 bl  sae sn  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2 blb sae snb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* cross-coupled latch and tail
* The latch devices (1.68/0.3 and 0.84/0.3) have about 4x a unit device's area,
* which halves their Vt mismatch for the untrimmed 15 mV sigma budget. The
* 1.5/0.15 tail sets the resolution current.
xp1 sn  snb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp2 snb sn  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn1 sn  snb tail vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.487 as=0.487 pd=3.94 ps=3.94
xn2 snb sn  tail vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.487 as=0.487 pd=3.94 ps=3.94
xt  tail sae vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* buffers
* Equal loads on sn and snb and a trip near VDD/2, so neither output rises while
* both latch nodes sag together before the split. They also keep the output
* stacks from kicking back into the latch.
xbp1 ns snb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbn1 ns snb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp2 nr sn  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbn2 nr sn  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* set (snb fell, a stored 1) pulls holdb low, reset (sn fell) pulls hold low
* sae sits at the foot, so in a write (ns or nr high, sae low) a stack only
* shares its inner node with the keeper and q changes only on a read. The 1.68
* set stack overcomes the keeper's strong pfet xkp1, the 0.84 reset stack its
* weak one. The inner nodes sx and rx are bare diffusion 0.25 um long between
* the two gates, which keeps the charge they take from the keeper small.
xsn holdb ns sx  vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.21 pd=3.94 ps=1.93
xsf sx    sae vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.21 as=0.487 pd=1.93 ps=3.94
xrn hold  nr rx  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.105 pd=2.26 ps=1.09
xrf rx    sae vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.105 as=0.244 pd=1.09 ps=2.26

* keeper: holds q between reads. A set drives q through holdb directly; a reset
* reaches holdb through xkp1, so xkp1 is 0.84/0.15 to keep q's fall as fast as
* its rise (sae to q 0.37 ns rising, 0.38 ns falling at sf_cold), and xkp2 is weak.
xkp1 holdb hold  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xkn1 holdb hold  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp2 hold  holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkn2 hold  holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output for a kit buffer input and 20 fF, 0.1-0.3 ns edges over the corners
xqp q holdb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqn q holdb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sa_col

.subckt galram_sa sae
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss
xs0 sae bl0 blb0 q0 vdd vss sa_col
xs1 sae bl1 blb1 q1 vdd vss sa_col
xs2 sae bl2 blb2 q2 vdd vss sa_col
xs3 sae bl3 blb3 q3 vdd vss sa_col
xs4 sae bl4 blb4 q4 vdd vss sa_col
xs5 sae bl5 blb5 q5 vdd vss sa_col
xs6 sae bl6 blb6 q6 vdd vss sa_col
xs7 sae bl7 blb7 q7 vdd vss sa_col
xs8 sae bl8 blb8 q8 vdd vss sa_col
xs9 sae bl9 blb9 q9 vdd vss sa_col
xs10 sae bl10 blb10 q10 vdd vss sa_col
xs11 sae bl11 blb11 q11 vdd vss sa_col
xs12 sae bl12 blb12 q12 vdd vss sa_col
xs13 sae bl13 blb13 q13 vdd vss sa_col
xs14 sae bl14 blb14 q14 vdd vss sa_col
xs15 sae bl15 blb15 q15 vdd vss sa_col
.ends galram_sa
