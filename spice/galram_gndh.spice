* galram_gndh: shunt regulator holding the cell ground gndh at vref

* The core brings out the OTA output (o), the shunt gate (g) and the OTA's
* sensing input (fb), so that the loop bench can break the loop.
.subckt galram_gndh_core gndh vref ibias stby vdd vss o g fb

* stby buffer
* L = 0.5 throughout the mode logic because a minimum-length device leaks
* 0.1-0.2 uA when off at 125 C. The widths let stbyb, which drives both kick
* capacitors and the pull-up switch, switch in about 1 ns.
xinvp stbyb stby vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinvn stbyb stby vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xind2p stbyd stbyb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xind2n stbyd stbyb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias line
* Every current source hangs on ibias itself, which stays biased in both modes,
* and the active ones are switched at their drains. A switched gate line
* (1.15 pF on 3 uA) would hold the pull-up back for 0.35-0.55 us after standby.
* Unit device is a pfet W = 2, L = 1 at 0.5 uA.
* mb0 is the ibias diode, 2 in parallel x 5 in series (0.4 unit) at 0.2 uA.
* Stacked units, not a longer device, keep its threshold at the unit's.
xmb0a c1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
xmb0b c2 ibias c1 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
xmb0c c3 ibias c2 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
xmb0d c4 ibias c3 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
xmb0e ibias ibias c4 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
* ibias decoupling to vdd (about 0.8 pF)
xibc vdd ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* always on
* mu0: standby pull-up, 4 units = 2 uA
xmu0 gndh ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
* mt0: standby OTA tail, 2 x 5 in series = 0.2 uA. At 0.1 uA a kick error
* stayed on gndh for 10 us after entering standby, at 0.2 uA it clears in 4-5 us.
xmt0a t1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
xmt0b t2 ibias t1 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
xmt0c t3 ibias t2 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
xmt0d t4 ibias t3 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
xmt0e tail ibias t4 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2

* active only, switched at the drain
* mua: pull-up, 116 units = 58 uA (60 uA with mu0)
xmua xu ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=116 m=116
* nfet switch: a pfet cannot pass 150 mV
xswu xu stbyb gndh vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mta: OTA tail, 24 units = 12 uA (12.2 uA with mt0), scaled with the pull-up
xmta xt ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=24 m=24
xswt xt stby tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The switched drains swing by up to vdd and couple into ibias through the
* units' overlap (about +-60 mV at ff_hot with 200 units, a factor 4 in every
* current for a microsecond). This 62 fF from stbyb, which swings the other way,
* cancels it for the 140 units switched here.
xckb ibias stbyb sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4

* start-up boost
* 88 units (44 uA) add pull-up while gndh is far below vref, as from 0 V. m5
* copies the fb side of the pair (1/4 of m3) against 4 units (2 uA), so bs falls
* once that side carries over 2/3 of the active tail, about 25-40 mV below vref.
* Normal write dips stay above that.
xmbs xb ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=88 m=88
xswb xb bst gndh vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5 bs n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbl xbl ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
xswbl xbl stby bs vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bs held high in standby, or it starts low and boosts on every wake
xbsh bs stbyb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bst = not (bs or stby)
xnp1 nx bs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnp2 bst stby nx vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnn1 bst bs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnn2 bst stby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the boost drain's kick on ibias, cancelled as above
xckbst ibias bst sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6

* OTA: PMOS pair, the sensed gndh (fb) on the diode side, so that a rise of gndh
* raises o and turns the shunt further on.
* m1/m2: W/L = 64 keeps 6 uA in weak inversion; 64 um2 each for the offset; bodies
* on the common source to keep |VGS| low enough at 1.5 V, -40 C, slow pfet.
xm1 n1 fb   tail tail sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xm2 o  vref tail tail sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
* m3/m4: mirror load near the shunt's current density, so o sits near n1 at balance
xm3 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm4 o  n1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Shunt W/L = 240 keeps 60 uA in weak-to-moderate inversion for the highest
* p2 = gm2 / C_gndh. L = 0.25 halves its gate, which also lowers p2.
xmsh gndh g vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58

* mode kick on the shunt gate
* The pull-up changes 30-fold with stby, so the shunt's gate must move by about
* 110-150 mV over the corners. Left to the loop, gndh went there instead (to
* 37-66 mV on entering standby). 0.26 pF against the gate's 3.3 pF moves it by
* about 0.08 vdd, and the loop removes the rest (4-5 us in standby).
xcko g stbyb sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
* The kick reaches gndh through cc (about 10 mV), and on leaving standby the
* pull-up's drain node dumps its charge into gndh (about 8 mV). This capacitor
* from stbyd, which swings the other way, takes both back (0.24 + 0.07 pF).
xcs gndh stbyd sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* floor clamp on the shunt gate, active only
* While gndh is far below vref the OTA drives o to its low rail, and the 2-3 pF
* Miller capacitor then needs 0.2-0.3 us to bring it back. mr is a 1/15 copy of
* the shunt against 5 units (2.5 uA), so while the shunt would sink less than
* 37.5 uA det rises and mcl holds g below its working level. Otherwise det sits
* at vss.
xmr det g vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml xl ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=5 m=5
xswl xl stby det vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdetd det stby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* mcl: sources the OTA's full 12 uA sink at 1.5 V, -40 C
xcl vdd det g vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=25.16 ps=25.16

* Miller compensation, cc = 3 x 1.0 pF from o to gndh, bottom plate on gndh
* Above the OTA's own corner o follows gndh through cc, so the loop crosses over
* near gm(shunt) / C_gndh and gm1 / cc sets the phase margin. 12 uA of tail gives
* 50.8-54.5 deg active and 66-84 deg in standby (loop bench, schematic).
xcc1 o gndh sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcc2 o gndh sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcc3 o gndh sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* gndh reservoir: 11 x 30 x 30 um MIM (the largest legal), 20.0 pF (17.8-22.3)
xcg1  gndh vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg2  gndh vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg3  gndh vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg4  gndh vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg5  gndh vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg6  gndh vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg7  gndh vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg8  gndh vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg9  gndh vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg10 gndh vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg11 gndh vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* MOS decoupling beside the MIM
* 60 nfets W = 5, L = 2 (105 fF each) give 6.3 pF in 600 um2 of gate under the
* MIM. A read at ff_hot swings every falling bitline into gndh (about 0.6 pC),
* and this takes part of it. Keep it small, because the crossover is
* gm(shunt) / C_gndh and the shunt's gm falls with temperature. 21 pF held the
* ff_hot burst peak at 169 mV but put the crossover at 3.7 MHz at fs_hot, and
* 6.3 pF gives 177 mV and 5.35 MHz. Its channel sits at gndh, so its junctions
* leak into vss from the pull-up's current, not from vdd.
xdc gndh vdd gndh vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=60 m=60

* wire loads (schematic estimates)
cw_gndh gndh vss 30f
cw_vref vref vss 20f
cw_o o vss 8f
cw_tail tail vss 4f
cw_n1 n1 vss 4f
cw_ibias ibias vss 40f
cw_stbyb stbyb vss 10f
.ends galram_gndh_core

* loop closed, o on g and fb on gndh
.subckt galram_gndh gndh vref ibias stby vdd vss
xcore gndh vref ibias stby vdd vss sg sg gndh galram_gndh_core
.ends galram_gndh
