# Design failures

Each failure met while building galram, with its cause and fix. Figures name the
run that made them; all are schematic except those of the layout section.

## Circuits

**Decoder netlist did not load.** The row decoder's inverter took its channel
lengths as subcircuit parameters named `ln` and `lp`; ngspice read `ln` as its
natural-log function and stopped with "Undefined parameter [l]". Fix: the
parameters are `lgn` and `lgp`.

**Write-margin figure fooled by an early dip.** Taking the first fall of q
through qb picked up a short dip that recovers (the kick when `.ic` is released).
Fix: `galram/wm.py` takes the last fall and requires q to stay below qb to the
end of the ramp.

**SNM of a one-state cell had no crossing.** A cell whose only state sits at a
rail corner crosses at the very end of the curves' overlap, and `galram/snm.py`
stopped with "never cross". Fix: no crossing inside means one state: the open
lobe is reported and the other as 0.

**gm/ID at 30 uA was nan in the tables.** A 1/1 um pfet cannot carry 30 uA with
VGS <= VDD. Fix: the summary quotes gm/ID at 3 uA/um (30 uA in a 10/1 um pair).

**Threshold in the tables.** The model's own `vth` reads about 0.15 V above the
constant-current threshold on short nfets. Fix: the summary uses the
constant-current threshold; the CSV keeps the model's `vth` beside it.

**GNDH mirror ratios set by width missed by about 2x.** The standby pull-up
came out at 1.07 uA for 2 uA and the active leg at 28 uA for 58 uA: the kit's
threshold depends on W, so a wide device is not a scaled narrow one. Fix: every
mirror is built from equal unit devices counted with `m` (and `mult`).

**Generator standby current at the limit.** 2.50 uA at ff_hot against the
2.5 uA budget: a minimum-length off switch leaked 0.17 uA at 125 C. Fix: the
mode switches and the stby inverter at L = 0.5 um (2.32 uA).

**Leaving standby, the active bias came back after 0.35-0.55 us.** The first
generator switched the 58 uA pull-up and the 8 uA OTA tail off by pulling their
gate line (pb2) to vdd. When stby fell, the NMOS mirror node nb1 (0.29 pF) charged
on 1 uA and then pb2 (1.15 pF) fell on at most 3 uA, so the pull-up was missing
for 0.35-0.55 us, well past the 4-cycle wake. Writes in that time walked gndh down
about 8 mV each, and when pb2 settled gndh overshot to 225-265 mV. An earlier
version of this note put the overshoot down to the OTA's output slew; the slow
bias line was the cause. Fix: every current source of the generator now hangs on
the ibias line itself, which stays biased in both modes, and the active pull-up,
tail and boost are switched at their drains. The ibias diode is a stack of the
same unit devices, so the ratios hold (active generator current 106.7 uA at tt,
111.3 uA at ss_cold; `signoff sim signoff/galram.toml loop --corner C`,
schematic). With the fixes below, the wake bench (gndh from 0 V after reset, a
200 ns and a 4 us standby, writes and reads from the first cycle after ready)
reads every bit right and keeps gndh within 139.1-167.7 mV at tt, 143.0-162.9 mV
at ss_cold, 139.6-172.3 mV at ff_hot, 140.7-163.1 mV at sf_cold and 131.2-165.4 mV
at fs_hot from the first access on (`signoff sim signoff/galram.toml wake
--corner C`, schematic; the rows run the first three).

**The drain switches kicked the bias line.** With the pull-up switched at its
drain, the drain node swings between gndh and vdd, and the units' overlap
capacitance moved ibias by about +-60 mV at ff_hot, a factor of 4 in every current
for a microsecond after each mode change (design run of the generator with the
array as a lumped 1.3 pF and its leakage, schematic). Fix: an 88 fF MIM capacitor
from stbyb, which swings the other way, cancels it to within +-6 mV; the boost's
drain has its own (45 fF from bst).

**Entering standby, gndh collapsed.** The pull-up stopped within 15 ns while the
shunt, its gate held by the Miller capacitor, kept sinking about 60 uA, and the
0.1 uA standby tail needed microseconds to take the gate down. A 200 ns standby
left gndh at 55 mV (ff_hot) and 76 mV (ss_cold), and a generator run with the
array as a lumped load fell to 37-66 mV over the corners (schematic). Fix: a kick
capacitor (0.29 pF MIM) from stbyb to the shunt gate moves it by about 0.09 vdd
with each mode change, the step the gate needs to follow
the pull-up's 45-fold change (122-168 mV over the corners, from the operating
points of both modes). A split shunt with a transmission gate in the gate path
was tried first and failed twice: the gate did not pass 0.75 V at ss_cold
(1.5 V, both devices near threshold), and at fs_hot the standby OTA could not
raise its output far enough to drive the smaller standby part.

**The mode kick reached gndh.** Leaving a settled standby, gndh still rose by
20-26 mV within 4 ns at every corner (a generator run with the real array,
schematic): the kick on the shunt gate passes to gndh through the 3 pF Miller
capacitor (about 10 mV), and the pull-up's drain node, charged to vdd in standby,
dumps about 0.36 pC into gndh. The stby buffer, 0.42 um wide, also spread the
kick over 15-20 ns while the pull-up came on at once. Fix: 0.37 pF MIM from gndh
to stbyd, which swings opposite to stbyb, and a stby buffer of 8/4 um that
switches in about 1 ns. In the same runs the exit then stayed within 141-162 mV.

**The standby loop took 10 us to remove the kick's error.** The kick is fixed in
proportion to vdd, and the step it must make varies by about +-10% over the
corners, so gndh settles 10-25 mV off after a mode change. With a 0.1 uA standby
tail the loop needed about 10 us to bring it back. Fix: 0.2 uA standby tail, 4-5
us; the generator's standby current is 2.36 uA at ff_hot (`signoff sim
signoff/galram.toml gndh_settle --corner ff_hot`, schematic; 2.52 uA at ss_cold).

**GNDH overshot from 0 V.** Starting from 0 V, the OTA output sat at its low rail
and slewed through the Miller capacitor on the 8 uA tail, so gndh overshot to
410-470 mV and came back under 160 mV only after 216 ns (ff_hot) to 326 ns
(ss_cold) (gndh_settle bench, schematic). Fix, three parts: a floor clamp that
keeps the shunt gate within 30-50 mV of its working level (a 1/15 copy of the
shunt against 4 uA, which drives a follower onto the gate while the shunt would
sink less than 60 uA); a 44 uA boost of the pull-up while the OTA's pair is more
than 2/3 to one side (gndh 25-40 mV or more below vref); and, in a first cut, 90 uA
of pull-up instead of 60. The specification sets the pull-up at 60 uA, so it went
back to 60 uA with the OTA tail at 8 uA, the clamp's threshold at 37.5 uA, the
boost's detector at 3/8 of the mirror and the mode kicks scaled to the 30-fold
step. gndh now reaches 140 mV after 66 ns (sf_cold) to 82 ns (ff_hot), peaks at
163-169 mV, and is at 156-165 mV at 140 ns, where the first access comes
(`signoff sim signoff/galram.toml gndh_settle --corner ss_cold,ff_hot,sf_cold`,
schematic). On the way, the clamp's follower at 1 um could not source the OTA's
sink at ss_cold and held the gate 190 mV low, and a boost keyed to the clamp
turned off at 80 mV because the Miller capacitor lifted the gate above the
clamp as gndh rose; the boost's detector, left low in standby, also fired on
every wake until it was held high in standby.

**Dummy-row latches started metastable and pulled gndh.** The dummy row's cells
(the wordline load of `rwl`) had free latches, no write path and no `.ic`; the
operating point left each of the 16 at its metastable point (0.98 V on both nodes,
ff_hot nominal burst), where they drew about 0.66 mA into gndh until they fell,
some 80 ns later. gndh was then pulled down to 37 mV and came back slowly, with
the OTA output slewing; the first CI run's ff_hot gndh_high samples spread to
205 mV. Fix: the dummy cell's state is tied like the replica cells' (PD1 and PU1
gates on vdd, q at gndh, qb at vdd); after it, gndh sat at 151 mV before the
first access and the array and generator drew 79 uA (same bench and corner).

**GNDH rose to the limit in reads at ff_hot.** The first CI run's ff_hot burst
gave gndh_high 205 mV (mean + 3 sigma, 8 samples; limit 190); with the dummy row
tied (above) it was 189.6 mV (samples 181-187 mV, sigma 2.1 mV; `signoff sim
signoff/galram.toml burst --corner ff_hot --samples 8`, schematic). Cause: at
ff_hot the bitlines fall at about 4 V/ns in a read, and the wordline is open for
0.65 ns (rbl to done 0.28 ns, done to wordline off 0.12 ns), so every bitline
swings fully into gndh: about 0.6 pC a read against the architecture's 0.15 pC
budget, 31-33 mV on the low MIM value (17.8 pF). No timing of done can hold the
swing to the budget at this corner (0.15 pC needs a pulse near 0.1 ns). Fix: 5.9
pF of inverted-nfet decoupling on gndh beside the MIM (gate on vdd, channel on
gndh), in the generator's block. Nominal ff_hot burst peak 176.97 mV against
about 184 before; in the CI run of the README, gndh_high was 183.1 mV at ff_hot
(mean + 3 sigma, 8 samples). The per-read charge budget of the architecture stays
missed at ff_hot; the window's read side (8 + 8 + 15 mV) is met by the added
capacitance, not by the charge. The extracted bitlines will add read charge, so
the decoupling was raised to 21 pF (199 devices, 1990 um2 of gate placed under the
MIM), with the Miller capacitor at 3 pF to keep the loop's phase margin. With the
pull-up at 90 uA (a first cut), gndh_high was 175.7 mV at ff_hot (8 samples) and
gndh_low 136.1 mV at sf_cold (was 131.0). Back at 60 uA, the nominal ff_hot burst
peaks at 169.1 mV and the sf_cold burst dips to 143.7 mV (`signoff sim
signoff/galram.toml burst --corner ff_hot,sf_cold --samples 0`, schematic); the
phase margin is 50.2-55.3 deg active and 58.0-79.2 standby over the corners, and
the active output impedance 0.79-1.15 kOhm (`signoff sim signoff/galram.toml loop`,
schematic).
The decoupling was later cut to 6.3 pF to bring the loop's crossover above 5
MHz (see the loop's note below), and the nominal ff_hot peak is now 177.0 mV.

**A weak cell at sf_cold did not flip: the bitline that is not driven floated.**
In the CI run of e7cf2dc, sample 4 of the sf_cold burst left cell 2 of word 15
unwritten (q - qb = -1.35 V at the cycle's end), so its next read failed. The
write drivers only pull one bitline of the pair to ground, and the other one
floats after precharge. As the wordline opened, the cell discharged the floating
bitline through its low node faster than the late driver pulled the other side,
to 0.39 V, and the pass gate then held q low against the cell's own pull-up.
The wm bench did not see it, because it holds the high bitline at VDD. Fix: a
cross-coupled pair of 0.42/0.15 pfets to vdda on every bitline pair
(`spice/galram_colio.spice`). The keeper on the high side turns on as the driven
side falls and pulls the floating bitline back up. The same sample then flipped
with 0.35 ns of margin, and over the eight sf_cold samples the flip margin was
0.35-0.61 ns, wl_pulse_flip 0.135 ns (mean - 3 sigma) and access 5.77 ns
(`signoff sim signoff/galram.toml burst --corner sf_cold --samples 8`, schematic).

**The active loop crossed over below 5 MHz at tt and hot.** The budget holds the
generator's output impedance to 1.5 kOhm up to a crossover of 5 MHz or more. The
loop bench gave 4.8 MHz at tt, 4.2 MHz at ff_hot and 3.7 MHz at fs_hot (CI run of
ba8b238), 3.6 MHz at the two hot crossings (`make crossings`) and 5.6-6.4 MHz at
the cold corners, with 50.2-55.3 deg of phase margin.

The cause is the shunt's transconductance, which falls with temperature. Above
the OTA's own corner, o follows gndh through the Miller capacitor, so the loop
broken at the shunt gate crosses over where the shunt's gm meets the capacitance
on gndh: fc was 1.04-1.06 times gm(shunt) / (2 pi C_gndh) at all five corners.
The shunt carries the pull-up's 60 uA (62 uA with the array's leakage) in weak
inversion, where gm/ID goes as q / (n k T). Its gm was 1.53 mS at the cold
corners, 1.25 mS at tt and 1.02 mS at the hot ones, against 40-46 pF on gndh
(20 pF of MIM at its corner, 21 pF of MOS decoupling and the array). The OTA's
gm1 falls the same way (86, 68 and 55 uS), which is why the phase margin hardly
moved. A wider shunt does not help, because it is already near weak inversion.
At 62 uA, four times the width gives 7 % more gm at fs_hot and 10 % at tt (a
sweep of the device alone). With the current fixed by the budget, the
capacitance on gndh had to come down. Figures from `signoff sim
signoff/galram.toml loop --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2`
(schematic); the devices' gm and C_gndh (from the output impedance at 100 MHz)
came from a copy of the same deck with those printed.

Two attempts were made. The first cut the MOS decoupling from 199 devices to 70
(21 to 7.4 pF), which brought C_gndh to 32.4 pF at fs_hot. The crossover rose
less than the capacitance fell (to 0.96 times gm(shunt) / (2 pi C_gndh) at
fs_hot), because gm1 / cc then sits further below the crossover and adds less
to the loop gain there. The margin rose by 7-8 deg instead, and fs_hot stayed
below 5 MHz. The second attempt spends that margin. It raises the OTA's active
tail from 16 to 24 units (8 to 12 uA) and cuts the decoupling to 60 devices
(6.3 pF). Three parts follow the tail: the boost detector m5 at 1/4 of m3 (so
that it still trips at 2/3 of the tail), the clamp follower mcl at 12 um, and
the drain-kick capacitor on ibias at 62 fF for the 140 switched units. The
second attempt meets the budget at every corner and is kept.

| corner | fc active (MHz) | pm active (deg) | pm standby (deg) | zout active (kOhm) | supply active (uA) |
|---|---|---|---|---|---|
| before: tt | 4.81 | 52.7 | 58.0 | 0.95 | 71.7 |
| before: ss_cold | 5.56 | 52.6 | 64.6 | 0.79 | 75.0 |
| before: ff_hot | 4.24 | 52.0 | 76.2 | 1.15 | 73.6 |
| before: sf_cold | 6.41 | 50.2 | 62.1 | 0.80 | 74.7 |
| before: fs_hot | 3.68 | 55.3 | 79.2 | 1.12 | 73.6 |
| 1st: tt | 6.37 | 60.3 | 65.3 | 0.96 | 71.7 |
| 1st: ss_cold | 7.22 | 59.7 | 70.8 | 0.79 | 75.0 |
| 1st: ff_hot | 5.71 | 60.3 | 82.2 | 1.15 | 73.6 |
| 1st: sf_cold | 8.57 | 58.2 | 69.5 | 0.80 | 74.7 |
| 1st: fs_hot | 4.80 | 62.4 | 83.7 | 1.13 | 73.6 |
| 2nd: tt | 7.17 | 52.0 | 66.0 | 0.98 | 75.5 |
| 2nd: ss_cold | 8.05 | 51.8 | 71.4 | 0.81 | 78.6 |
| 2nd: ff_hot | 6.44 | 52.3 | 82.7 | 1.18 | 77.2 |
| 2nd: sf_cold | 9.61 | 50.8 | 70.2 | 0.82 | 78.0 |
| 2nd: fs_hot | 5.35 | 54.5 | 84.0 | 1.15 | 77.2 |

The supply current is the loop bench's, generator and array together. In
standby it did not change (2.42-2.52 uA at the cold corners and tt, 6.26-6.83 uA
with the array's leakage at the hot ones). At the crossings the kept circuit
gives 5.29 MHz at ff_lv_hot and 5.18 MHz at sf_hv_hot, and its least margin is
48.4 deg active at ss_hv_cold, where the supply current reaches 80.1 uA (`signoff
sim crossings/galram_crossings_high.toml loop --corner ff_lv_hot,sf_hv_hot`, and
the low file at ss_hv_cold,fs_lv_cold). The price is in the read bump. The
nominal ff_hot burst now peaks at 177.0 mV (169.1 mV with 21 pF) and dips to
140.2 mV, and the sf_cold burst stays within 143.8-168.0 mV (`signoff sim
signoff/galram.toml burst --corner ff_hot --samples 0`, then sf_cold). The wake
bench at ff_hot reads every bit right with gndh within 135.4-181.8 mV (`signoff
sim signoff/galram.toml wake --corner ff_hot`), and the nominal standby at ff_hot
draws 6.28 uA with gndh at 152 mV (`signoff sim signoff/galram.toml standby
--corner ff_hot --samples 0`). From 0 V, gndh reaches 140 mV after 44-70 ns and
peaks at 151.5-168.0 mV, and the generator alone draws 2.34-2.52 uA in standby
(`signoff sim signoff/galram.toml gndh_settle --corner
tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2`). All of these are schematic.

## Sequencer and benches

**Loop bench: every cell metastable at the operating point.** The array drew
1.9 mA into gndh; nodesets released before the regulator settled. Fix: in the
loop bench each cell's '1' node is held at vdd by a 0 V source (it sits there
anyway; harmless in AC). Two arrays or two regulators in one operating point did
not converge either: the bench has one generator (the core, with the loop's
break ports) and one array.

**Loop phase margin printed as 417 deg at ss_cold.** Unwrapping the phase across
the sharp turn of a right-half-plane pole pair (the break at the shunt gate
leaves the loop through the Miller capacitor closed). Fix: the wrapped phase at
crossover, in (-360, 0], and the loop broken a second time at the OTA's input as
a check (55-58 deg active, no such poles).


**X on pre_n, wl_en and wen for the first half cycle in Icarus.** rst_n was low
from t = 0, so the asynchronous reset had no falling edge, and the falling-edge
flops reset only at the first falling clock edge. Fix: the stimulus starts rst_n
high at t = 0 and the first op (RST) gives it a real falling edge.

**A run with a missing d_cosim library or d_source file completed.** d_cosim
and d_source only print a message when they cannot load their file, and every
sequencer output stays low. Fix: benches/seq.inc stops ngspice with `quit 1`
when the library is missing, and each whole-macro deck does the same for its
`.dsrc` file.

**Offset search read its decisions from q, which moved with the strobe.** The
first `sa_offset` deck took each bisection step's decision from q, 1.5 ns after
the edge that fires sae. At ss_cold, 81-86 of the 160 decisions in each of two
samples had q still between the rails at that strobe, and column 0 of the two
samples read -2.9 and 7.6 mV there, -0.6 and 5.0 mV with the strobe 1 ns later,
and 0.4 and 4.3 mV from the latch nodes. Cause: near balance the
latch's two nodes fall together to about 0.65 V at 1.5 V and -40 C, where its
nfets and pfets are both barely on, and their difference then grows with a time
constant near 2 ns; q moves only after a latch node has crossed. Fix: the
decision is the sign of sn - snb at the strobe. The 16 offsets of two ss_cold
samples were then the same with the strobe 1.5 ns and 4 ns after sae's edge,
and the deck prints how many decisions were still unresolved (`unresolved`). In
the macro the split at sae is over 1 V (burst, tt and ss_cold), far from balance.

**Access monitor tripped by the mid-run reset.** The logic bench's monitor of
`pre_n` and `wl_en` against `ready` reported an access with ready low at the
instant of the asynchronous reset that the bench applies during a write. Reset
clears `ready` and both pulse flops in one time step, and Icarus updated `ready`
first. Cause: a zero-width overlap of zero-delay simulation, not a fault of the
sequencer. Fix: the bench's monitors judge the pins 1 ps after each change.

**The sequencer's pulse outputs missed t_seq at the flow's slow corner.** In the
flow (`make flow`, ss_n40C_1v44 with the 5% derate) pre_n and wl_en settled 2.51
ns after the registers' clock against the 1.8 ns budget (setup slack -0.711 ns).
Each pulse was the XOR of a rising-edge toggle flop and a falling-edge copy, and
one buffer drove both ports. The falling-edge flop (dfrtn_1, the only size of a
falling-edge flop with reset) took 1.40 ns, the XOR 0.44 ns and the buffer 0.67
ns. The registered outputs (a, d, wen, ren, ready) took 1.52-1.64 ns. Port
buffers had first cost 0.4-0.7 ns on every output, so the flow drives the ports
straight from their cells. Cause: a flop with asynchronous reset takes 1.1-1.4
ns of the 1.8 ns at 1.44 V and -40 C even into one gate, which leaves about 0.5
ns for logic. The XOR cell is two stages and not unate, so its worst arc counts
for every transition, and the shared drive of two 20 fF ports cost the rest.

Fix: each pulse is the OR of (launch & armed) over two pairs of flops that take
the accesses in turn. The launch flop rises on the rising edge of its pair's
access and the armed flop, a falling-edge copy of its complement, falls half a
cycle later. The gates are NAND into NAND, and each port has its own flops and
gates. The rise now goes through dfrtp_1 (1.13 ns into one gate), a NAND and a
nand2_4 on the port, and the fall through dfrtn_1 (1.15 ns) and the same two
gates. The flow then gives a setup slack of +0.070 ns at the slow corner
(pre_n and wl_en 1.66-1.73 ns, a and d 1.33-1.60 ns), a hold slack of 0.059 ns
at ff_n40C_1v95, no route violations and a skew margin of 0.18 ns, the address
lagging wl_en by at most 0.22 ns (`make flow`). The variants were worse in the
same flow. One gate driving both ports gave -0.044 ns, and an AND-OR cell
(a22o_1) per port, which synthesis picks unless the NAND outputs are kept,
gave -0.258 ns.

The two return transitions of the pair flops are declared false for setup in
the SDC. A launch flop falls on a rising edge only while its armed flop is low,
and an armed flop rises on a falling edge only while its launch flop is low,
each for half a period, so neither can move a pulse. Timed anyway on the same
routed result, they would leave -0.098 ns (the armed flop's rise, 1.35 ns in
dfrtn_1) and -0.063 ns (the launch flop's fall, 1.27 ns in dfrtp_1). The slower
transition of every flop with reset in the kit's library takes about 1.3 ns or
more at this corner, and two gates after it take 0.5 ns, so a pulse in which
every transition of every flop is timed does not fit 1.8 ns.

## Simulation time

**A whole-macro transient took 10 minutes for 155 ns.** `tran 10p` caps
ngspice's step at 10 ps over about 2,700 MOSFETs (15,580 points at 38 ms).
Fix: `tran 0.5n`; the sequencer's events and the 0.2 ns bridge edges set their
own breakpoints, and the step control follows the circuit's edges (125 points a
cycle, about 5 s a cycle at tt).

**Netlist expansion: 130 s a run measured outside signoff.** Each kit MOSFET is a
subcircuit carrying its own copies of the binned model cards, and ngspice's
subcircuit and parameter expansion grows faster than the device count (a flat
chain of nfets: 1,000 devices 6.7 s, 2,000 devices 78 s; the whole macro, about
2,800 devices, 130-200 s). Those figures were taken with ngspice started by hand
in a scratch folder. signoff's own start-up file sets the kit's `ngbehavior=hsa`,
and with it ngspice keeps only the model bin an instance uses: the
ff_hot burst deck, parsed and expanded with no analysis, took 45 s and 2.4 GB
with it against 199 s and 2.9 GB without (five other runs sharing the machine).
So a run under signoff pays about 45 s before it simulates; decks run by hand
for design work need the same line in a `.spiceinit` of their folder.

**KLU made the whole-macro transient slower.** On a 300 ns stretch of the ss_cold
pattern, ngspice's KLU solver (`.option klu`) had cut the analysis time by a
quarter; on the ff_hot burst deck over 200 ns, with eight runs sharing the
machine, the same option took 7 min 27 s against 3 min 28 s with the default
solver (tstep 2 ns in both; 0.5 ns without KLU: 3 min 8 s). It was not used then.
Measured again on the present decks, one run against the other at the same time, KLU
took 1.9 minutes for the ss_cold burst against 2.9 with SPARSE, with the same figures
to five digits, and ngspice's own account of a 100 ns stretch at tt showed the same
140 time points and iterations with the analysis down from 16.1 s to 5.3 s (matrix
reordering 5.1 s to 0.03 s). `[spice] options` now selects KLU.

**CI took far longer than 30 minutes.** The `.ci/run` on a clean clone of
b4020ae took 72 minutes on 8 cores (572 run-minutes: burst 258, pattern 240),
and single runs took up to 25-30 minutes. Earlier attempts kept the 0.5 ns step
cap and `xtrtol=7` (above); a 2 ns cap saved only 12% on the ss_cold pattern,
since the points gather at the edges, and an `.ic` on the sense amplifiers'
output latches only moved the slowness between samples (sf_cold burst: sample
8's operating point from 2,795 to 547 iterations, while sample 5 went from 2.8
to 24.7 minutes in CI). The spread came from the transient's operating point,
for two reasons that multiplied.

First, plain Newton does not converge at the cold corners for most mismatch
samples (burst, sf_cold: 6 of 8). At -40 C some nodes are held only by the
junctions' gmin, 1 pS, such as the inner nodes of the predecoder's NAND3 stacks,
whose end devices are both off while `wled` is low. Newton moves them by volts
from one iteration to the next, and the iteration never settles: with the
transient operating point deselected, ngspice's dump of the last iterate of
sf_cold sample 5 marks `xrowdec.xpbn1.m1`/`m2` at -1.7 V/-0.5 V and `pbn1` at
1.5 V/2.0 V. Other starts wandered instead into the gndh cluster (gndh near
0.9 V, the cells' free nodes above VDD), fed by pull-up mirrors whose bias starts at
0 V. Which trap a run meets depends on its sample. ngspice then falls to gmin
stepping (200-2,800 iterations, dynamic and then true gmin stepping).

Second, each of those iterations cost 0.32 s against 9 ms, because ngspice
re-imposes every `.ic` node on every operating-point iteration, searching the
matrix for its row against all 15,285 equations; the decks set 272 nodes by
`.ic` (every cell's node at 1, and the sense amplifiers' output latches). In the
burst at sf_cold (8 samples, two runs at a time) the runs took 2.9 minutes with
plain Newton, 5.1-6.0 with dynamic and 13.7 with true gmin stepping (sample 5:
2,036 operating-point iterations, 660 s of loading).

Fix: the initial state is held by switches instead of `.ic`
(galram/stimulus.py). Each held node is tied to a rail at VDD through 1 Ohm
until 15 ps and then released (1e15 Ohm). A switch costs what a resistor costs
and holds through every gmin-stepping rung, which a `.nodeset` does not (dynamic
gmin stepping discards it). The same sample 5 deck then took 465 iterations and
5 s of loading, and the run 3.0 minutes against 13.7, with the same figures to
within 0.02 ns, 0.003 mV and 0.02 uA (samples 3 and 5, decks run by hand from
signoff's run folders). The whole-macro decks also deselect ngspice's transient
operating point (`optran 1 1 1 0 10u 0`). That last resort runs on from an
unsettled state without an error: on sample 5 it left `stby` at VDD/2 (its
d_source output still unknown), and in a variant without the analog and event
alternation it also flipped a sense amplifier's output latch and left gndh at
0.58 V.

After both changes (this one and the sense amplifiers' output stage below),
every run's operating point took 200-470 iterations and 3.5-5.5 s of loading,
and 2,200 iterations and 20 s in the samples that still reach true gmin stepping
(sf_cold burst sample 3). Run times, two to six whole-macro runs on the machine
at once (schematic): burst 127 s (tt), 147 s (ss_cold), 148 s (ff_hot), 115 s
(fs_hot) and 131-183 s over the eight sf_cold samples, against 172-822 s for
those samples before; pattern 531 s (tt), 619 s (ss_cold), 658 s (sf_cold),
630 s (ff_hot), 467 s (fs_hot), 496-594 s at 1.35 V and 0 C; standby 86 s
(ff_hot).
No run is over 1.3 times its bench's median. Summed over the CI's runs (pattern
14, burst 40, standby 8, skew 3, taken as the burst at tt) that is 240
run-minutes, plus 8 for the small benches; with eight runs at once each run is
1.1-1.5 times slower (burst, ss_cold: 162 s with six runs on the machine against
147 s; an sf_cold burst sample of the first macro: 405 s in CI against 273 s
with two other runs), so a clean-clone `.ci/run` should take about 34-46 minutes
on 8 cores, more than half of it in the pattern. Eight runs at once hold 18 GB.

The clean-clone `.ci/run` of e7cf2dc then took 50 minutes, its `signoff run` 2,963 s.
Two things beside the runs themselves made it long. The wake deck ran 199 cycles
(a 4 us standby) at 9.4 minutes a run, and its three runs started last, 41
minutes in, so they alone set the last 9 minutes. And eight more whole-macro
runs outside CI shared the machine for six minutes, when the kernel's
out-of-memory killer ended nine pattern runs (exit code -9), so that run judged
no pattern row. Fix: the settled standby has a deck of its own whose operating
point is taken in standby (`benches/wake_settled.sp`, 16 cycles, 2.1 minutes at
tt), and the wake deck keeps the start from 0 V and the short standby (29
cycles, 3.4-4.0 minutes). Nothing else may run beside CI: eight whole-macro
runs hold 18 GB of the 23. Three simulator settings were tried on the tt burst:
`bypass=1` took 10% less time and moved iavg by 1.4%, and `reltol=2e-3` failed
nine writes, so neither is used. A step cap of 1 ns instead of 0.5 ns took
13-16% less at tt and no less at ss_cold. Against a cap of 0.25 ns, both caps
scattered alike at tt (iavg 197.6, 204.1 and 200.6 uA for 1, 0.5 and 0.25 ns;
gndh within 1.2 mV), but at ss_cold the 1 ns cap moved the access by 0.10 ns
against 0.03 ns for 0.5 ns (burst sample 1, decks run by hand from the CI's run
folder). So the burst keeps 0.5 ns, and only the pattern (read data and gndh's
extremes) and the standby bench (nothing switches) take 1 ns. In the pattern the
1 ns cap left every bit right and moved gndh's extremes by up to 3 mV at ss_cold
(140.0-169.3 mV against 141.4-166.2 mV; `signoff sim signoff/galram.toml pattern
--corner tt,ss_cold --samples 0`).

The clean-clone `.ci/run` of fba9079 passed (SIGNOFF PASS, every row met) but
its `make check` took 2,935 s (49 minutes): 370 run-minutes on 8 cores, held at
eight runs from start to end, of which the pattern took 178 (14 runs of 12.8
minutes) and the burst 126 (40 runs of 3.2). Fix: the standby bench runs 540 ns
instead of 1,040 ns at a 1 ns cap (same current to 1 nA), the pattern takes the
1 ns cap, and `.ci/run` builds the d_cosim library, stimulus and tables beside
the tests (`make -j4 check`).
The clean-clone `.ci/run` of ba8b238 then passed (SIGNOFF PASS) with `make
check` at 2,685 s (44.8 minutes): 362 run-minutes, the pattern 153 (10.9 minutes
a run) and the burst 123, the standby 7.7 (1.0 minute a run), the build and the
tests 50 s. That meets the 45-minute bound with no room to spare and misses the
30-minute aim, which stays in `signoff/pending` (`ci_time`).

Tried and not kept (sample 5, operating point alone): a start for plain Newton
from `.nodeset`s on every cell's free node at 150 mV and on the predecoder's
stack nodes converged in 60 iterations with those nodes at their solved values
(about 1 mV) but not at 0 V, so it is no fix; gmin 1e-11 and 1e-10, gshunt 1e-12
to 1e-10, abstol 1e-10, KLU, spice3 gmin stepping from 1e-2, 1e-7 or 1e-9, and
source stepping (unfinished after 12 minutes) did not converge or were slower.

**The sense amplifiers' output stage held 22 of each column's 29 devices.** Its
SR latch was built from gates (two inverters, two NAND2 gated by sae, a NAND2
latch and the output inverter) in helper subcircuits whose sizes were
expressions (`w={wp}`, `ad={wp*0.29}`). Such instances cost more to expand and
hold than devices with literal sizes: 200 inverters took 3.7 s and 433 MB
against 1.5 s and 342 MB written flat (tt, a deck of nothing else, run by hand).
Fix: the output stage is two buffer inverters, two nfet stacks footed by sae and
a four-device keeper ahead of the output inverter, 14 devices, written flat
(`spice/galram_sa.spice`). The burst deck at tt, parsed and run to its operating
point side by side with the old one, took 27 s against 46 s to parse and expand,
14,585 equations against 15,285 and 2.26 GB against 2.44 GB. q is faster: access
2.835 ns against 2.874 ns at tt, mean 5.65 ns against 5.79 ns over the sf_cold
samples (burst, schematic); iavg 192.4 uA against 194.0 uA at tt.

**Address launched 1 ns late read the previous row.** With `a` and `d` launched
1.0 ns after `wl_en` and `wen` (skew bench, tt), the two reads after a change of
row returned the previous row's word (32 wrong bits; nothing was overwritten):
the skew stage in the decoder's enable path covers 0.4 ns (run clean at tt), not
1 ns. Fix: the sequencer's outputs are specified to lag `wl_en`/`wen` by at most
0.4 ns, and the flow is to bound that (not built yet); a larger bound would cost
access time in the skew stage.

**Three d_cosim copies of the sequencer crashed ngspice.** To launch groups of
outputs apart, three instances of the Verilator model were tried; ngspice ended
with a segmentation fault (exit -11). Fix: one instance answering 0.1 ns early,
and a 0.1 ns XSPICE buffer on each output, lengthened by the launch skew for the
group a row delays.

**XSPICE devices cut the truncation tolerance to 1.** ngspice lowers trtol from
7 to 1 wherever an XSPICE device is present, which doubled the time points of an
access cycle (about 220 against 105). Fix: `xtrtol=7` in `[spice] options`; the
sequencer reaches the analog circuit only through 0.2 ns ramps.

**GNDH started at 0 V or swung to 377-461 mV at the start of whole-macro runs.**
The decks set every cell's two storage nodes by `.ic`, the '0' node at 0 V. The
'0' node of a cell sits at gndh, not at 0 V: the 256 clamps at 0 V took the
pull-up's current and held gndh near 0 V at the operating point, so the
generator then started up from 0 V during the wake cycles and overshot (to
461 mV at ss_cold in the second CI run, where four reads failed); with gndh also
held at 150 mV by `.ic`, the two clamps fought and the OTA output sat at a rail
(377 mV in one tt sample of the first run). Cause: inconsistent initial states
in the benches, not the regulator. Fix: only the node that holds a 1 is set (at
VDD); the '0' node is free, and gndh gets a `.nodeset` at 150 mV, so the
operating point finds the regulated level. The generator's own start-up from
0 V is the `wake` bench's case (R4): that deck holds gndh at 0 V for its
operating point instead.

**The standby figure was taken inside a recovery.** The standby bench entered
standby one cycle after reset and averaged its current over 640-1040 ns, while
gndh was still coming back from the collapse on entering standby (R14). Fix: the
deck holds the macro's stby pin at vdd from t = 0, so its operating point is the
settled standby state, and it prints gndh there as gndh_stby_mv: 6.63 uA and
145.3-157.9 mV at ff_hot (mean + 3 sigma and mean - 3 sigma, 8 samples; `signoff sim
signoff/galram.toml standby --corner ff_hot --samples 8`, schematic).

## Model bench

**The array's leakage read 590 uA at -40 C.** The first leakage sweep ran on the
array as the decoder deck left it, with every cell free. Some cells came out of
the operating point half-way, both nodes near VDD/2, and drew crowbar current
(590 uA at -40 C, then 124 uA at -35 C as the sweep moved on). Fix: the model
bench writes switches that hold a checkerboard in the cells, as the whole-macro
decks do, and the leakage counts their current with the supply's.

**One temperature of the leakage sweep had word 15 selected.** With the row
decoder in the same deck, the DC sweep at 35 C converged with `wl15` and `rwl`
at 1.8 V although `wl_en` was low, and each point of the sweep took about 7 s.
Fix: the leakage has its own deck, the array alone with its wordlines held at
0 V and its bitlines at VDD (`benches/model_leak.sp`, 6-8 s).

**gmin set the array's leakage at low temperature.** With ngspice's default
gmin of 1 pS from each of about 2,000 nodes near VDD, the array's leakage sat at
2.6-2.7 nA from -40 to -10 C. Fix: `.option gmin=1e-15` in the leakage deck;
the array then reads 0.12 nA at -40 C and the same 745 nA at 125 C (tt,
schematic).

**The decoder deck took two minutes for 8 ns.** `tran 2p 8n` capped the step at
2 ps over about 2,300 MOSFETs. Fix: `tran 10p 20n 0 100p`, whose step follows the
edges (25-31 s a run under signoff, of which 10-20 s is netlist expansion).

**The block decks' windows ended before a slow decoder finished.** With the
skew stage at 1.5 um (the planted fault), `rwl` rose after the 8 ns window of the
decoder deck and the bench stopped with a failed measure instead of giving an
access time. Fix: 20 ns windows in the decoder deck and 16 ns in the sense deck,
so a slow circuit gives a long access, which its rows then judge.

## Layout

All four came from the first Magic check of the array's GDS (`drc(full)`, by hand);
KLayout's deck found none of them.

**The wordline's poly contact lacked its enclosure.** Magic (licon.8a) wants 0.08 um
of poly beyond a poly contact on two opposite sides. The wordline poly is 0.15 um wide
and the contact 0.17 um, so along the line the contact's top and bottom strips had
only the pad's 0.05 um on every side. Fix: the pad reaches 0.08 um above and below the
contact.

**The shared gndh diffusion was read as p-diffusion.** The diffusion that joins two
columns' pull-down sources at the column boundary lay outside the n-implant, which
ended at the cell's edge. Magic took that part for p-diffusion, reported the gndh
contact as split between two contact types and added latch-up errors (LU.3) beside
it. Fix: the n-implant covers the joining diffusion with 0.125 um to spare.

**Magic's check of the hierarchical GDS.** With the cells placed as references, Magic
reported 543 errors of the kind "can't abut or partially overlap between subcells" and
n-well enclosure errors wherever a pull-up's diffusion crossed into the next row's
cell, although the shapes were legal once flattened. Fix: the script writes
galram_array as one flat cell (0 errors in Magic and KLayout).

**The replica column's vss line stopped short of its via.** The met2 line ended
0.025 um past the via, where met2.5 wants 0.085 um. Fix: it reaches 0.2 um past.

**The macro's benches probed cells that the extraction no longer had.** With the
array extracted, the first burst stopped with "no such vector
xdut.xarray.xr15.xc0.q". The extraction is flat and names a cell's node
`xr15_xc0_q`, and signoff maps a deck's hierarchical probe onto it only for a block
placed in the deck itself (the loop bench's `xarr`), not inside the macro's top. The
cells' initial-state switches had the same names, and a switch on a node that does not
exist makes a new node without any error, so those cells would have started from
nothing. Fix: the stimulus, the burst deck and post and the model's array deck name
the extracted nodes (`xdut.xarray.xr15_xc0_q`), and the loop bench no longer holds the
dummy row's nodes, which are tied in the cell and have only Magic's names.

**An idle sense amplifier's keeper flipped in one time step.** The first pattern on
the extracted array failed at sf_cold: in the ninth write of a run of sixteen, `q5`
fell with `sae`, `ren`, `ns` and `nr` all at 0 V. Between two accepted time points
0.46 ns apart, where wordline 8 began to rise, the output keeper's `hold` went from
1.50 V to 0.11 V, which no device current in the amplifier can do. The same deck
held with SPARSE in place of KLU (18 minutes against 6), with the array's schematic,
and with KLU at a 0.5 ns step cap in place of 1 ns, which took no longer. Fix: the
pattern runs at a 0.5 ns cap, as the burst does (`signoff sim` of a copy of the
pattern deck with the amplifier's inner nodes saved, at sf_cold).
