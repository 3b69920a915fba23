* galram_array: 16 x 16 6T cells on gndh with a dummy row and a replica column

* bitcell, NMOS sources on gndh and bodies on vss
* PG 0.42/0.15 is the smallest legal nfet and sets the read current, 96 uA/um
* at the linear end of a read (40 uA a gate) and 476 uA/um saturated at tt.
* PD 0.84/0.15 (cell ratio 2) keeps the read bump on the '0' node below the
* other inverter's trip point with gndh at 190 mV.
* PU 0.42/0.15 stays strong because the write is won by the bitline at true
* vss, 110-190 mV below the cell ground. The PG/PU current ratio at VDD/2 is
* 2.68 at tt, 1.47 at fs_hot (the hardest write) and 7.3 at sf_cold.
* Junctions take a contacted end as 0.29 um (ad = W x 0.29, pd = 2 (W + 0.29))
* and a shared uncontacted one as 0.25 um.
.subckt galram_cell wl bl blb vdd gndh vss
xpg1 bl  wl q   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34
xpd1 q   qb gndh vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.21 as=0.244 pd=2.18 ps=2.26
xpu1 q   qb vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpg2 blb wl qb  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34
xpd2 qb  q  gndh vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.21 as=0.244 pd=2.18 ps=2.26
xpu2 qb  q  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends galram_cell

* Replica cell with qb tied to vdd, so q sits at gndh and the cell discharges
* rbl whenever its wl is high. Its wl is rwl for the k active cells, else vss.
.subckt galram_rcell wl rbl vdd gndh vss
xpg1 rbl wl q   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34
xpd1 q   vdd gndh vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.21 as=0.244 pd=2.18 ps=2.26
xpu1 q   vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpg2 vdd wl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34
xpd2 vdd q  gndh vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.21 as=0.244 pd=2.18 ps=2.26
xpu2 vdd q  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends galram_rcell

* Dummy-row cell with each pass gate strapped to its own storage node, so rwl
* sees the gate load of a real wordline and no bitline is touched.
* Its state is tied as in the replica cell (q at gndh, qb at vdd) because a free
* latch here has no write path. Left free, the 16 sat at their metastable point
* (0.98 V at ff_hot) and drew about 0.66 mA into gndh for some 80 ns.
.subckt galram_dcell wl vdd gndh vss
xpg1 q   wl q   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34
xpd1 q   vdd gndh vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.21 as=0.244 pd=2.18 ps=2.26
xpu1 q   vdd vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpg2 qb  wl qb  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34
xpd2 qb  q  gndh vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.21 as=0.244 pd=2.18 ps=2.26
xpu2 qb  q  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends galram_dcell

* one row of 16 cells
.subckt galram_row wl bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd gndh vss
xc0 wl bl0 blb0 vdd gndh vss galram_cell
xc1 wl bl1 blb1 vdd gndh vss galram_cell
xc2 wl bl2 blb2 vdd gndh vss galram_cell
xc3 wl bl3 blb3 vdd gndh vss galram_cell
xc4 wl bl4 blb4 vdd gndh vss galram_cell
xc5 wl bl5 blb5 vdd gndh vss galram_cell
xc6 wl bl6 blb6 vdd gndh vss galram_cell
xc7 wl bl7 blb7 vdd gndh vss galram_cell
xc8 wl bl8 blb8 vdd gndh vss galram_cell
xc9 wl bl9 blb9 vdd gndh vss galram_cell
xc10 wl bl10 blb10 vdd gndh vss galram_cell
xc11 wl bl11 blb11 vdd gndh vss galram_cell
xc12 wl bl12 blb12 vdd gndh vss galram_cell
xc13 wl bl13 blb13 vdd gndh vss galram_cell
xc14 wl bl14 blb14 vdd gndh vss galram_cell
xc15 wl bl15 blb15 vdd gndh vss galram_cell
.ends galram_row

* dummy row on rwl
.subckt galram_drow rwl vdd gndh vss
xd0 rwl vdd gndh vss galram_dcell
xd1 rwl vdd gndh vss galram_dcell
xd2 rwl vdd gndh vss galram_dcell
xd3 rwl vdd gndh vss galram_dcell
xd4 rwl vdd gndh vss galram_dcell
xd5 rwl vdd gndh vss galram_dcell
xd6 rwl vdd gndh vss galram_dcell
xd7 rwl vdd gndh vss galram_dcell
xd8 rwl vdd gndh vss galram_dcell
xd9 rwl vdd gndh vss galram_dcell
xd10 rwl vdd gndh vss galram_dcell
xd11 rwl vdd gndh vss galram_dcell
xd12 rwl vdd gndh vss galram_dcell
xd13 rwl vdd gndh vss galram_dcell
xd14 rwl vdd gndh vss galram_dcell
xd15 rwl vdd gndh vss galram_dcell
.ends galram_drow

* Row 0 sits beside the column periphery and column 0 beside the row decoder.
* The dummy row lies beyond row 15, and rwl runs from its far end up the replica
* column to the k = 4 active replica cells in rows 12 to 15. The other 12 are
* held off (wl at vss) and load rbl like the cells of a real column.
* k = 4 gives a bitline split of (VDD - V_M)/k = 225 mV at tt when rbl reaches
* the timer's V_M, against 2 x 45 mV for 3 sigma of SA offset.
.subckt galram_array wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ rbl vdd gndh vss
xr0 wl0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd gndh vss galram_row
xr1 wl1 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd gndh vss galram_row
xr2 wl2 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd gndh vss galram_row
xr3 wl3 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd gndh vss galram_row
xr4 wl4 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd gndh vss galram_row
xr5 wl5 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd gndh vss galram_row
xr6 wl6 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd gndh vss galram_row
xr7 wl7 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd gndh vss galram_row
xr8 wl8 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd gndh vss galram_row
xr9 wl9 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd gndh vss galram_row
xr10 wl10 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd gndh vss galram_row
xr11 wl11 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd gndh vss galram_row
xr12 wl12 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd gndh vss galram_row
xr13 wl13 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd gndh vss galram_row
xr14 wl14 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd gndh vss galram_row
xr15 wl15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd gndh vss galram_row
xdrow rwl vdd gndh vss galram_drow
xrc0 vss rbl vdd gndh vss galram_rcell
xrc1 vss rbl vdd gndh vss galram_rcell
xrc2 vss rbl vdd gndh vss galram_rcell
xrc3 vss rbl vdd gndh vss galram_rcell
xrc4 vss rbl vdd gndh vss galram_rcell
xrc5 vss rbl vdd gndh vss galram_rcell
xrc6 vss rbl vdd gndh vss galram_rcell
xrc7 vss rbl vdd gndh vss galram_rcell
xrc8 vss rbl vdd gndh vss galram_rcell
xrc9 vss rbl vdd gndh vss galram_rcell
xrc10 vss rbl vdd gndh vss galram_rcell
xrc11 vss rbl vdd gndh vss galram_rcell
xrc12 rwl rbl vdd gndh vss galram_rcell
xrc13 rwl rbl vdd gndh vss galram_rcell
xrc14 rwl rbl vdd gndh vss galram_rcell
xrc15 rwl rbl vdd gndh vss galram_rcell
.ends galram_array
