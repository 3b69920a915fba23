* galram_array: 16 x 16 6T cells on the elevated ground gndh, a dummy row on rwl,
* and a replica column on rbl whose k cells at the far end of rwl store 0.
*
* Dual-ground write assist: every cell's NMOS sources sit on gndh (150 mV above
* vss, regulated by galram_gndh); NMOS bodies stay on vss; the write drivers in
* galram_colio pull a bitline to true vss, so the low storage node is driven
* below cell ground while the pull-up stays strong for read stability.
*
* Device sizes (um). Junction estimates: a contacted diffusion end is 0.29 um
* long (licon 0.17 + 2 x 0.06 enclosure/spacing to poly), so ad = as = W x 0.29
* and pd = ps = 2 (W + 0.29); a diffusion shared by two devices without a
* contact is taken at 0.25 um.
*
* The layout is drawn by layout/array.py; its extraction carries the wire loads.

* ---------------------------------------------------------------------------
* The bitcell. Sizes from the tables (build/tables/summary.md, tt 1.8 V 27 C):
*   pass gate PG 0.42/0.15: the smallest legal nfet; 96 uA/um at VGS = VDD,
*     VDS = 0.1 V (40 uA a gate, the linear-region end of a read) and 476 uA/um
*     saturated: it sets the read current and the bitline's slew.
*   pull-down PD 0.84/0.15: cell ratio PD/PG = 2 keeps the read bump on the '0'
*     node below the other inverter's trip point with gndh at 190 mV.
*   pull-up PU 0.42/0.15: a strong (minimum-length) pull-up, as dual-ground assist
*     allows: the write is won by the bitline at true vss, 110-190 mV below the
*     cell ground, not by weakening the pull-up. PG/PU current ratio at
*     VDS = VDD/2: 2.68 at tt, 1.47 at fs_hot (the hardest write), 7.3 at sf_cold.
.subckt galram_cell wl bl blb vdd gndh vss
xpg1 bl  wl q   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34
xpd1 q   qb gndh vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.21 as=0.244 pd=2.18 ps=2.26
xpu1 q   qb vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpg2 blb wl qb  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34
xpd2 qb  q  gndh vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.21 as=0.244 pd=2.18 ps=2.26
xpu2 qb  q  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends galram_cell

* Replica cell: the same six devices with qb tied to vdd, so q is held at gndh
* and the cell always discharges rbl through PG and PD when its wl is high.
* Tied to rwl for the k active cells, to vss for the cells held off.
.subckt galram_rcell wl rbl vdd gndh vss
xpg1 rbl wl q   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34
xpd1 q   vdd gndh vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.21 as=0.244 pd=2.18 ps=2.26
xpu1 q   vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpg2 vdd wl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34
xpd2 vdd q  gndh vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.21 as=0.244 pd=2.18 ps=2.26
xpu2 vdd q  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends galram_rcell

* Dummy-row cell: the bitcell with each pass gate's bitline end strapped to its
* own storage node, so rwl sees the gate load of a real wordline (one pass gate
* inverted over a '0' node, one over a '1' node) and no bitline is touched.
* Its state is tied, as in the replica cell: PD1 and PU1 take vdd on their gates,
* so q sits at gndh and qb at vdd. A free latch here has no write path and no .ic;
* left free, each came out of the operating point at its metastable point
* (0.98 V on both nodes at ff_hot) and the 16 drew about 0.66 mA into gndh
* until they fell over some 80 ns later (docs/failures.md).
.subckt galram_dcell wl vdd gndh vss
xpg1 q   wl q   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34
xpd1 q   vdd gndh vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.21 as=0.244 pd=2.18 ps=2.26
xpu1 q   vdd vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpg2 qb  wl qb  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34
xpd2 qb  q  gndh vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.21 as=0.244 pd=2.18 ps=2.26
xpu2 qb  q  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends galram_dcell

* ---------------------------------------------------------------------------
* One row of 16 cells on one wordline.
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

* The dummy row: 16 dummy cells on rwl, the same gate load as a real wordline.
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

* ---------------------------------------------------------------------------
* The array. Row 0 sits next to the column periphery, row 15 farthest from it;
* column 0 next to the row decoder, column 15 and then the replica column at the
* far end of the wordlines. The dummy row lies beyond row 15; rwl leaves its far
* end and runs up the replica column to the k = 4 active replica cells (rows 15
* to 12 of the replica column, the far end of rwl). The other 12 replica cells
* are held off (wl at vss) and load rbl like the cells of a real column.
*
* k = 4: the bitline split when rbl reaches the timer's switching point V_M is
* about (VDD - V_M)/k = 225 mV at tt, against 2 x 3 sigma of the SA offset
* (budget 2 x 45 mV); k is to be chosen again at fs_hot (split) and sf_cold (flip).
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
