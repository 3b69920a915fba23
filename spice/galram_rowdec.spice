* galram_rowdec: 4-to-16 row decoder with the matched enable and the rwl driver

* Unit nfet 0.42/0.15 and pfet 0.84/0.15. The pfet's current density is about
* 0.4 of the nfet's at VGS = VDD, so 2:1 gives near-equal edges, and series
* stacks are widened by their depth. Inner stack nodes take the junctions of a
* contacted end (a slight overestimate).
.subckt rd_inv a y vdd vss wn=0.42 wp=0.84 lgn=0.15 lgp=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lgp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lgn} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends rd_inv

* NAND2 with series nfets at twice the unit
.subckt rd_nand2 a b y vdd vss wn=0.84 wp=0.84
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y a m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb m b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends rd_nand2

* NAND3 with series nfets at three times the unit, the enable c at the output
.subckt rd_nand3 a b c y vdd vss wn=1.26 wp=0.84
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xnc y  c m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xna m2 a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends rd_nand3

* Wordline driver NOR2(selb, done). A wordline carries 32 pass gates and
* 26.6 fF of wire, about 55 fF. The series pfets are 4.5 um so that the rise
* fits the access budget at ss_cold. done's pfet sits at the rail, so done takes
* the short path through its 2 um nfet and every wordline falls within one gate
* of done.
.subckt rd_wldrv selb done wl vdd vss
xpd m    done vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xps wl   selb m   vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xnd wl   done vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns wl   selb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rd_wldrv

* row NAND2 and driver
* The series nfets are 1.26 um so that selb falls fast into the driver's 5.5 um
* of gate.
.subckt rd_row pa pb done wl vdd vss
xnd pa pb selb vdd vss rd_nand2 wn=1.26 wp=0.84
xdrv selb done wl vdd vss rd_wldrv
.ends rd_row

.subckt galram_rowdec a0 a1 a2 a3 wl_en done
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl wle vdd vss
* address input buffers
* The first inverter loads the sequencer's pin with 2.5 um of gate, and the
* second makes the true rail. Each rail drives two predecoder inputs.
xib0 a0 a0b vdd vss rd_inv wn=0.84 wp=1.68
xit0 a0b a0t vdd vss rd_inv wn=1.26 wp=2.52
xib1 a1 a1b vdd vss rd_inv wn=0.84 wp=1.68
xit1 a1b a1t vdd vss rd_inv wn=1.26 wp=2.52
xib2 a2 a2b vdd vss rd_inv wn=0.84 wp=1.68
xit2 a2b a2t vdd vss rd_inv wn=1.26 wp=2.52
xib3 a3 a3b vdd vss rd_inv wn=0.84 wp=1.68
xit3 a3b a3t vdd vss rd_inv wn=1.26 wp=2.52

* predecoder A (a0, a1), each pa on 4 row NAND2 inputs and the line up the rows
xpan0 a0b a1b pan0 vdd vss rd_nand2
xpan1 a0t a1b pan1 vdd vss rd_nand2
xpan2 a0b a1t pan2 vdd vss rd_nand2
xpan3 a0t a1t pan3 vdd vss rd_nand2
xpai0 pan0 pa0 vdd vss rd_inv wn=1.26 wp=2.52
xpai1 pan1 pa1 vdd vss rd_inv wn=1.26 wp=2.52
xpai2 pan2 pa2 vdd vss rd_inv wn=1.26 wp=2.52
xpai3 pan3 pa3 vdd vss rd_inv wn=1.26 wp=2.52

* matched enable
* wl_en passes copies of the input buffer pair and of a predecoder A gate with
* an address path's loads (dummy NAND inputs), so the address has settled
* through predecoder A before any pb line rises. The sequencer may still launch
* a and d up to 0.4 ns after wl_en ...
xeb wl_en enb vdd vss rd_inv wn=0.84 wp=1.68
xet enb ent vdd vss rd_inv wn=1.26 wp=2.52
xel0 ent vdd dl0 vdd vss rd_nand2
xel1 ent vdd dl1 vdd vss rd_nand2
xen ent vdd enn vdd vss rd_nand2
xei enn enp vdd vss rd_inv wn=1.26 wp=2.52
xed0 enp vss dl2 vdd vss rd_nand2 wn=1.26 wp=0.84
xed1 enp vss dl3 vdd vss rd_nand2 wn=1.26 wp=0.84
xed2 enp vss dl4 vdd vss rd_nand2 wn=1.26 wp=0.84
xed3 enp vss dl5 vdd vss rd_nand2 wn=1.26 wp=0.84
* ... so the skew stage delays only the rising edge of wled: a 1.4 um nfet
* pulls sk1 down slowly and a short pfet resets it at once. A long nfet slows
* less from tt to ss_cold than the pfets of a long pair, so the stage covers the
* 0.4 ns skew at every corner of the skew rows and costs far less at ss_cold
* (skew and rowdec_delay benches on the extracted decoder). wled loads: four
* NAND3 enable inputs and the rwl chain.
xsk1 enp sk1 vdd vss rd_inv wn=0.42 wp=0.84 lgn=1.4
xsk2 sk1 wled vdd vss rd_inv wn=0.84 wp=2.52

* predecoder B (a2, a3) gated by wled: NAND3 + INV; each pb drives 4 row NAND2
* inputs and its line. The inverters are skewed up for the rising edge.
xpbn0 a2b a3b wled pbn0 vdd vss rd_nand3
xpbn1 a2t a3b wled pbn1 vdd vss rd_nand3
xpbn2 a2b a3t wled pbn2 vdd vss rd_nand3
xpbn3 a2t a3t wled pbn3 vdd vss rd_nand3
xpbi0 pbn0 pb0 vdd vss rd_inv wn=0.84 wp=2.52
xpbi1 pbn1 pb1 vdd vss rd_inv wn=0.84 wp=2.52
xpbi2 pbn2 pb2 vdd vss rd_inv wn=0.84 wp=2.52
xpbi3 pbn3 pb3 vdd vss rd_inv wn=0.84 wp=2.52

* rows, r = a0 + 2 a1 + 4 a2 + 8 a3
xr0  pa0 pb0 done wl0  vdd vss rd_row
xr1  pa1 pb0 done wl1  vdd vss rd_row
xr2  pa2 pb0 done wl2  vdd vss rd_row
xr3  pa3 pb0 done wl3  vdd vss rd_row
xr4  pa0 pb1 done wl4  vdd vss rd_row
xr5  pa1 pb1 done wl5  vdd vss rd_row
xr6  pa2 pb1 done wl6  vdd vss rd_row
xr7  pa3 pb1 done wl7  vdd vss rd_row
xr8  pa0 pb2 done wl8  vdd vss rd_row
xr9  pa1 pb2 done wl9  vdd vss rd_row
xr10 pa2 pb2 done wl10 vdd vss rd_row
xr11 pa3 pb2 done wl11 vdd vss rd_row
xr12 pa0 pb3 done wl12 vdd vss rd_row
xr13 pa1 pb3 done wl13 vdd vss rd_row
xr14 pa2 pb3 done wl14 vdd vss rd_row
xr15 pa3 pb3 done wl15 vdd vss rd_row

* dummy-row chain
* An always-selected NAND3 and inverter drive pbd, loaded like a pb line (three
* dummy NAND2 inputs and the rwl row NAND2), then a row NAND2 and driver give
* rwl. A second inverter on the NAND3 gives wle to the column periphery, so the
* wire to it does not slow pbd. The periphery turns precharge on only after wle
* has fallen and the write drivers only after it has risen.
xrbn vdd vdd wled rbn vdd vss rd_nand3
xrbi rbn pbd vdd vss rd_inv wn=0.84 wp=2.52
xrl0 pbd vss dl6 vdd vss rd_nand2 wn=1.26 wp=0.84
xrl1 pbd vss dl7 vdd vss rd_nand2 wn=1.26 wp=0.84
xrl2 pbd vss dl8 vdd vss rd_nand2 wn=1.26 wp=0.84
xrr vdd pbd done rwl vdd vss rd_row
xwle rbn wle vdd vss rd_inv wn=0.84 wp=1.68
.ends galram_rowdec
