* galram_colio: precharge, keepers and write drivers for the 16 columns

* Unit devices are 0.42/0.15 (nfet) and 0.84/0.15 (pfet).
.subckt cio_inv a y vdd vss wn=0.42 wp=0.84
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends cio_inv

* NOR2 with series pfets at twice the unit
.subckt cio_nor2 a b y vdd vss wn=0.42 wp=1.68
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b m   vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends cio_nor2

* NAND4 with series nfets at four times the unit
.subckt cio_nand4 a b c d y vdd vss wn=1.68 wp=0.84
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpd y d vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y  a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc m2 c m3 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnd m3 d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends cio_nand4

* one column
* The 0.84/0.15 precharge pfets give about 0.15 mA each (183 uA/um at tt), so
* a 30 fF bitline recovers from 0 V in well under 2 ns of the 12.5 ns low phase.
* They sit on vdda, so bitline leakage into the cells counts as array current.
.subckt cio_col pchb wgob d bl blb vdd vdda vss
xpre1 bl  pchb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpre2 blb pchb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xeq   bl  pchb blb  vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Keepers hold the undriven bitline at vdda in a write. Without them the
* selected cell discharges it through its low node (to 0.39 V at sf_cold, too
* low for a weak cell to flip). Both are off while the pair is precharged.
xkp1  bl  blb  vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp2  blb bl   vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdi d db vdd vss cio_inv
xg1 wgob d  gbl  vdd vss cio_nor2
xg2 wgob db gblb vdd vss cio_nor2
* The 1.5 um drivers pull a 40 fF bitline to 0 V in about 0.2 ns and hold it
* within 30 mV of vss against the pull-up and pass gate (0.7 against 2.5 kOhm
* near VDS = 0.1 V), 80-160 mV below the cell ground.
xwd1 bl  gbl  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwd2 blb gblb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends cio_col

.subckt galram_colio pre_n wen done wle
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ rbl vdd vdda vss
* precharge control
* pch_on = NOR2(pre_n, wle), so precharge never fights an open wordline even
* when pre_n falls before wl_en at the pins, and turns off as soon as pre_n
* rises. The inverters taper up to pchb, about 50 fF of gate and the line
* along the 17 slices.
xpn pre_n wle pch_on vdd vss cio_nor2
xp1 pch_on p1 vdd vss cio_inv wn=0.42 wp=0.84
xp2 p1 p2 vdd vss cio_inv wn=1.0 wp=2.0
xp3 p2 pchb vdd vss cio_inv wn=2.5 wp=5.0
* rbl precharge, the same pfet as a bitline's
xprbl rbl pchb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* write enable
* The drivers turn on only once pchb is seen off on the line itself and wle has
* risen (address and data settled). done releases them, so the written bitline
* floats and the cells stop drawing current out of gndh. The wgob line carries
* 32 NOR2 inputs, about 100 fF, and its wire along the slices.
xdn done doneb vdd vss cio_inv
xwn wen wle pchb doneb w1 vdd vss cio_nand4
xw2 w1 w2 vdd vss cio_inv wn=0.84 wp=1.68
xw3 w2 wgob vdd vss cio_inv wn=3.0 wp=6.0
* columns
xc0 pchb wgob d0 bl0 blb0 vdd vdda vss cio_col
xc1 pchb wgob d1 bl1 blb1 vdd vdda vss cio_col
xc2 pchb wgob d2 bl2 blb2 vdd vdda vss cio_col
xc3 pchb wgob d3 bl3 blb3 vdd vdda vss cio_col
xc4 pchb wgob d4 bl4 blb4 vdd vdda vss cio_col
xc5 pchb wgob d5 bl5 blb5 vdd vdda vss cio_col
xc6 pchb wgob d6 bl6 blb6 vdd vdda vss cio_col
xc7 pchb wgob d7 bl7 blb7 vdd vdda vss cio_col
xc8 pchb wgob d8 bl8 blb8 vdd vdda vss cio_col
xc9 pchb wgob d9 bl9 blb9 vdd vdda vss cio_col
xc10 pchb wgob d10 bl10 blb10 vdd vdda vss cio_col
xc11 pchb wgob d11 bl11 blb11 vdd vdda vss cio_col
xc12 pchb wgob d12 bl12 blb12 vdd vdda vss cio_col
xc13 pchb wgob d13 bl13 blb13 vdd vdda vss cio_col
xc14 pchb wgob d14 bl14 blb14 vdd vdda vss cio_col
xc15 pchb wgob d15 bl15 blb15 vdd vdda vss cio_col
.ends galram_colio
