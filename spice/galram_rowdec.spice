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

* Wordline driver NOR2(selb, done). A wordline carries 32 pass gates (about
* 1 fF each) and 13 fF of wire, about 45 fF. The 3 um series pfets (about
* 3.5 kOhm at tt) give a rise of about 0.15 ns. done's pfet sits at the rail, so
* done takes the short path through its 2 um nfet and every wordline falls
* within one gate of done.
.subckt rd_wldrv selb done wl vdd vss
xpd m    done vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xps wl   selb m   vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnd wl   done vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns wl   selb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rd_wldrv

* row NAND2 and driver
.subckt rd_row pa pb done wl vdd vss
xnd pa pb selb vdd vss rd_nand2 wn=0.84 wp=0.84
xdrv selb done wl vdd vss rd_wldrv
.ends rd_row

.subckt galram_rowdec a0 a1 a2 a3 wl_en done
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl wle vdd vss
* address input buffers
* A small first inverter keeps the load on the sequencer's drive light, and a 2x
* inverter makes the true rail. Each rail drives two NAND inputs and 4 fF.
xib0 a0 a0b vdd vss rd_inv wn=0.42 wp=0.84
xit0 a0b a0t vdd vss rd_inv wn=0.84 wp=1.68
xib1 a1 a1b vdd vss rd_inv wn=0.42 wp=0.84
xit1 a1b a1t vdd vss rd_inv wn=0.84 wp=1.68
xib2 a2 a2b vdd vss rd_inv wn=0.42 wp=0.84
xit2 a2b a2t vdd vss rd_inv wn=0.84 wp=1.68
xib3 a3 a3b vdd vss rd_inv wn=0.42 wp=0.84
xit3 a3b a3t vdd vss rd_inv wn=0.84 wp=1.68
ca0b a0b vss 4f
ca0t a0t vss 4f
ca1b a1b vss 4f
ca1t a1t vss 4f
ca2b a2b vss 4f
ca2t a2t vss 4f
ca3b a3b vss 4f
ca3t a3t vss 4f

* predecoder A (a0, a1), each pa on 4 row NAND2 inputs and 8 fF of wire
xpan0 a0b a1b pan0 vdd vss rd_nand2
xpan1 a0t a1b pan1 vdd vss rd_nand2
xpan2 a0b a1t pan2 vdd vss rd_nand2
xpan3 a0t a1t pan3 vdd vss rd_nand2
xpai0 pan0 pa0 vdd vss rd_inv wn=0.84 wp=1.68
xpai1 pan1 pa1 vdd vss rd_inv wn=0.84 wp=1.68
xpai2 pan2 pa2 vdd vss rd_inv wn=0.84 wp=1.68
xpai3 pan3 pa3 vdd vss rd_inv wn=0.84 wp=1.68
cpa0 pa0 vss 8f
cpa1 pa1 vss 8f
cpa2 pa2 vss 8f
cpa3 pa3 vss 8f

* matched enable
* wl_en passes copies of the input buffer pair and of a predecoder A gate with
* an address path's loads (dummy NAND inputs, 4 and 8 fF), so the address has
* settled through predecoder A before any pb line rises. The sequencer may
* still launch a and d up to 0.3 ns after wl_en ...
xeb wl_en enb vdd vss rd_inv wn=0.42 wp=0.84
xet enb ent vdd vss rd_inv wn=0.84 wp=1.68
xel0 ent vdd dl0 vdd vss rd_nand2
xel1 ent vdd dl1 vdd vss rd_nand2
cent ent vss 4f
xen ent vdd enn vdd vss rd_nand2
xei enn enp vdd vss rd_inv wn=0.84 wp=1.68
xed0 enp vss dl2 vdd vss rd_nand2
xed1 enp vss dl3 vdd vss rd_nand2
xed2 enp vss dl4 vdd vss rd_nand2
xed3 enp vss dl5 vdd vss rd_nand2
cenp enp vss 8f
* ... then the skew stage: two inverters of long channel (L = 0.5 um, about
* 0.2 ns each at tt) so that wled rises after a late address or data edge has
* settled. wled loads: four NAND3 enable inputs, the rwl chain, 12 fF.
xsk1 enp sk1 vdd vss rd_inv wn=0.42 wp=0.84 lgn=0.5 lgp=0.5
xsk2 sk1 wled vdd vss rd_inv wn=0.84 wp=1.68 lgn=0.5 lgp=0.5
cwled wled vss 12f

* predecoder B (a2, a3) gated by wled: NAND3 + INV; each pb drives 4 row NAND2
* inputs + 8 fF wire.
xpbn0 a2b a3b wled pbn0 vdd vss rd_nand3
xpbn1 a2t a3b wled pbn1 vdd vss rd_nand3
xpbn2 a2b a3t wled pbn2 vdd vss rd_nand3
xpbn3 a2t a3t wled pbn3 vdd vss rd_nand3
xpbi0 pbn0 pb0 vdd vss rd_inv wn=0.84 wp=1.68
xpbi1 pbn1 pb1 vdd vss rd_inv wn=0.84 wp=1.68
xpbi2 pbn2 pb2 vdd vss rd_inv wn=0.84 wp=1.68
xpbi3 pbn3 pb3 vdd vss rd_inv wn=0.84 wp=1.68
cpb0 pb0 vss 8f
cpb1 pb1 vss 8f
cpb2 pb2 vss 8f
cpb3 pb3 vss 8f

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
* dummy NAND2 inputs, the rwl row NAND2, 8 fF), then a row NAND2 and driver give
* rwl. A second inverter on the NAND3 gives wle to the column periphery, so its
* 20 fF does not slow pbd. The periphery turns precharge on only after wle has
* fallen and the write drivers only after it has risen.
xrbn vdd vdd wled rbn vdd vss rd_nand3
xrbi rbn pbd vdd vss rd_inv wn=0.84 wp=1.68
xrl0 pbd vss dl6 vdd vss rd_nand2
xrl1 pbd vss dl7 vdd vss rd_nand2
xrl2 pbd vss dl8 vdd vss rd_nand2
cpbd pbd vss 8f
xrr vdd pbd done rwl vdd vss rd_row
xwle rbn wle vdd vss rd_inv wn=0.84 wp=1.68
cwle wle vss 20f
.ends galram_rowdec
