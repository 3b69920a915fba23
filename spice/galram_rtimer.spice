* galram_rtimer: replica-bitline timer turning the fall of rbl into done and sae

.subckt rt_inv a y vdd vss wn=0.42 wp=0.84
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends rt_inv

.subckt rt_nand2 a b y vdd vss wn=0.84 wp=0.84
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y a m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb m b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends rt_nand2

.subckt galram_rtimer rbl ren done sae vdd vss
* switching point
* INV1 is a unit-ratio inverter, V_M near VDD/2 (0.85 V at tt), and loads rbl
* with about 2 fF. The model's replica term C_rbl (VDD - V_M) / (k I_cell) takes
* V_M from it.
xi1 rbl dm vdd vss rt_inv wn=0.42 wp=0.84
* done, two stages tapering 1 : 3 : 10
* done follows dm and drives 17 wordline NOR2 gates (about 8 fF each), the colio
* inverter and the wire to them, about 140 fF. The last stage gives an edge of
* about 0.1 ns into it at tt.
xd1 dm d1 vdd vss rt_inv wn=1.2 wp=2.4
xd2 d1 done vdd vss rt_inv wn=4.0 wp=8.0
* sae = done & ren, taken from dm so that the SAs are not a gate behind done.
* sae drives 16 SAs (about 8 fF each) and their 84 um line, and its last stage
* gives an edge of about 0.1 ns into them at tt.
xsn dm ren saeb vdd vss rt_nand2 wn=1.68 wp=1.68
xs1 saeb sae vdd vss rt_inv wn=4.0 wp=8.0
.ends galram_rtimer
