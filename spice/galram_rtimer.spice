* galram_rtimer: the replica-bitline timer. It turns the fall of rbl into done
* (every access) and sae = done & ren (reads only, R1), and buffers both.
*
*   rbl -> INV1 (sets the switching point V_M) -> dm (rises as rbl falls)
*   dm  -> INV (3x) -> INV (10x) -> done   (two inversions: done rises with dm)
*   NAND2(dm, ren) -> INV (tapered) -> sae
*
* V_M: INV1 is a unit-ratio inverter (pfet 0.84, nfet 0.42, both 0.15), V_M near
* VDD/2 (0.85 V at tt in the inverter's transfer curve); the model's replica term
* C_rbl (VDD - V_M) / (k I_cell) takes V_M from this inverter. Its input load on
* rbl is about 2 fF.
*
* Loads: done drives 17 wordline NOR2 gates (3 um pfet + 2 um nfet each, about
* 8 fF) and the colio's inverter: about 140 fF with 40 um of wire (8 fF).
* sae drives 16 SAs (2 isolation pfets 0.84, tail 1.5, the output stage's two
* stack feet 2.52): about 5.7 um of gate each, 16 x 8 fF = 130 fF, plus 70 um of
* wire (14 fF).
* Each final inverter is sized for an edge of about 0.1 ns into its load at tt
* (pfet current density at VGS = VDD from the tables).
*
* Junctions: ad = W x 0.29, pd = 2 (W + 0.29).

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
* the switching point
xi1 rbl dm vdd vss rt_inv wn=0.42 wp=0.84
* done: two inverting stages tapering 1 : 3 : 10 (done follows dm, rising as
* rbl falls)
xd1 dm d1 vdd vss rt_inv wn=1.2 wp=2.4
xd2 d1 done vdd vss rt_inv wn=4.0 wp=8.0
cdone done vss 8f
* sae = done & ren, taken from dm so that the SAs are not a gate behind done:
* NAND2 (2x) then a 12x inverter.
xsn dm ren saeb vdd vss rt_nand2 wn=1.68 wp=1.68
xs1 saeb sae vdd vss rt_inv wn=4.0 wp=8.0
csae sae vss 14f
.ends galram_rtimer
