# Design failures

Each failure met while building galram is kept here with its cause and fix.
Every figure names the run that made it, and all are schematic except those of
the layout section.

## Circuits

**Decoder netlist did not load.** The row decoder's inverter took its channel
lengths as subcircuit parameters named `ln` and `lp`, and ngspice read `ln` as
its natural-log function and stopped with "Undefined parameter [l]". The
parameters are now `lgn` and `lgp`.

**Write-margin figure fooled by an early dip.** Taking the first fall of q
through qb picked up a short dip that recovers (the kick when `.ic` is
released). `galram/wm.py` now takes the last fall and requires q to stay below
qb to the end of the ramp.

**SNM of a one-state cell had no crossing.** A cell whose only state sits at a
rail corner crosses at the very end of the curves' overlap, and `galram/snm.py`
stopped with "never cross". A pair of curves with no crossing inside is now
taken as one state, and the open lobe is reported with the other as 0.

**gm/ID at 30 uA was nan in the tables.** A 1/1 um pfet cannot carry 30 uA with
VGS <= VDD. The summary quotes gm/ID at 3 uA/um instead (30 uA in a 10/1 um
pair).

**Threshold in the tables.** The model's `vth` reads about 0.15 V above the
constant-current threshold on short nfets. The summary uses the constant-current
threshold, and the CSV keeps the model's `vth` beside it.

**GNDH mirror ratios set by width missed by about 2x.** The standby pull-up came
out at 1.07 uA for 2 uA and the active leg at 28 uA for 58 uA, because the kit's
threshold depends on W and a wide device is not a scaled narrow one. Each mirror
is now built from equal unit devices counted with `m` (and `mult`).

**Generator standby current at the limit.** The generator drew 2.50 uA at ff_hot
against the 2.5 uA budget, because a minimum-length off switch leaked 0.17 uA at
125 C. With the mode switches and the stby inverter at L = 0.5 um it draws 2.32
uA.

**Leaving standby, the active bias came back after 0.35-0.55 us.** The first
generator turned the 58 uA pull-up and the 8 uA OTA tail off by pulling their
gate line (pb2) to vdd. On leaving standby the NMOS mirror node nb1 (0.29 pF)
charged on 1 uA and pb2 (1.15 pF) then fell on at most 3 uA, far longer than the
4-cycle wake. Writes in that time walked gndh down by about 8 mV each, and gndh
overshot to 225-265 mV when pb2 settled (the slow bias line caused the
overshoot, not the OTA's output slew). The generator's current sources now hang
on the ibias line, which stays biased in both modes, the active pull-up, tail
and boost are switched at their drains, and the ibias diode is a stack of the
same unit devices (active current 106.7 uA at tt and 111.3 uA at ss_cold,
`signoff sim signoff/galram.toml loop --corner C`, schematic). With the fixes
below, the wake bench (gndh from 0 V after reset, a 200 ns and a 4 us standby,
accesses from the first cycle after ready) reads all bits right and holds gndh
within 139.1-167.7 mV at tt, 143.0-162.9 mV at ss_cold, 139.6-172.3 mV at
ff_hot, 140.7-163.1 mV at sf_cold and 131.2-165.4 mV at fs_hot from the first
access (`signoff sim signoff/galram.toml wake --corner C`, schematic, with rows
on the first three).

**The drain switches kicked the bias line.** With the pull-up switched at its
drain, the drain node swings between gndh and vdd, and the units' overlap
capacitance moved ibias by about +-60 mV at ff_hot, a factor of 4 in all
currents for a microsecond after a mode change (design run of the generator with
the array as a lumped 1.3 pF and its leakage, schematic). An 88 fF MIM capacitor
from stbyb, which swings the other way, cancels it to within +-6 mV, and the
boost's drain has its own (45 fF from bst).

**Entering standby, gndh collapsed.** The pull-up stopped within 15 ns while the
shunt, its gate held by the Miller capacitor, kept sinking about 60 uA, and the
0.1 uA standby tail needed microseconds to take the gate down. A 200 ns standby
left gndh at 55 mV (ff_hot) and 76 mV (ss_cold), and a generator run with the
array as a lumped load fell to 37-66 mV over the corners (schematic). A split
shunt with a transmission gate in its gate path was tried first and failed
twice, because the gate did not pass 0.75 V at ss_cold (1.5 V, both devices near
threshold) and at fs_hot the standby OTA could not raise its output far enough
to drive the smaller standby part. The fix is a kick capacitor (0.29 pF MIM)
from stbyb to the shunt gate, which moves the gate by about 0.09 vdd at each
mode change, the step it needs to follow the pull-up's 45-fold change (122-168
mV over the corners, from the operating points of both modes).

**The mode kick reached gndh.** Leaving a settled standby, gndh still rose by
20-26 mV within 4 ns at all corners (a generator run with the real array,
schematic). The kick on the shunt gate passes to gndh through the 3 pF Miller
capacitor (about 10 mV), the pull-up's drain node, charged to vdd in standby,
dumps about 0.36 pC into gndh, and the 0.42 um wide stby buffer spread the kick
over 15-20 ns while the pull-up came on at once. The fix is 0.37 pF of MIM from
gndh to stbyd, which swings opposite to stbyb, and a stby buffer of 8/4 um that
switches in about 1 ns. In the same runs the exit then stayed within 141-162 mV.

**The standby loop took 10 us to remove the kick's error.** The kick is fixed in
proportion to vdd while the step it must make varies by about +-10% over the
corners, which leaves gndh 10-25 mV off after a mode change, and a 0.1 uA
standby tail needed about 10 us to bring it back. A 0.2 uA standby tail brings
it back in 4-5 us, and the generator's standby current is then 2.36 uA at ff_hot
(`signoff sim signoff/galram.toml gndh_settle --corner ff_hot`, schematic) and
2.52 uA at ss_cold.

**GNDH overshot from 0 V.** From 0 V the OTA output sat at its low rail and
slewed through the Miller capacitor on the 8 uA tail, and gndh overshot to
410-470 mV and fell back under 160 mV only after 216 ns (ff_hot) to 326 ns
(ss_cold) (gndh_settle bench, schematic). Three parts fix it: a floor clamp
holds the shunt gate within 30-50 mV of its working level (a 1/15 copy of the
shunt against 4 uA drives a follower onto the gate while the shunt would sink
less than 60 uA), a 44 uA boost adds to the pull-up while the OTA's pair is more
than 2/3 to one side (gndh 25-40 mV or more below vref), and a first cut also
raised the pull-up to 90 uA instead of 60. The pull-up is specified at 60 uA and
went back to it, with the OTA tail at 8 uA, the clamp's threshold at 37.5 uA,
the boost's detector at 3/8 of the mirror and the mode kicks scaled to the
30-fold step, and gndh now reaches 140 mV after 66 ns (sf_cold) to 82 ns
(ff_hot), peaks at 163-169 mV and is at 156-165 mV at 140 ns, when the first
access comes (`signoff sim signoff/galram.toml gndh_settle --corner
ss_cold,ff_hot,sf_cold`, schematic). Three versions failed on the way, a clamp
follower at 1 um that could not source the OTA's sink at ss_cold and held the
gate 190 mV low, a boost keyed to the clamp that turned off at 80 mV as the
Miller capacitor lifted the gate above the clamp, and a boost detector left low
in standby that fired on each wake until it was held high in standby.

**Dummy-row latches started metastable and pulled gndh.** The dummy row's cells
(the wordline load of `rwl`) had free latches with no write path and no `.ic`,
and the operating point left all 16 at their metastable point (0.98 V on both
nodes, ff_hot nominal burst), where they drew about 0.66 mA into gndh until they
fell some 80 ns later. gndh was pulled down to 37 mV and came back slowly with
the OTA output slewing, and the first CI run's ff_hot gndh_high samples spread
to 205 mV. The dummy cell's state is now tied like the replica cells' (PD1 and
PU1 gates on vdd, q at gndh, qb at vdd). With it, gndh sat at 151 mV before the
first access and the array and generator drew 79 uA (same bench and corner).

**GNDH rose to the limit in reads at ff_hot.** The first CI run's ff_hot burst
gave gndh_high 205 mV (mean + 3 sigma, 8 samples) against the limit of 190, and
189.6 mV with the dummy row tied (above). At ff_hot the bitlines fall at about 4
V/ns and the wordline is open for 0.65 ns (rbl to done 0.28 ns, done to wordline
off 0.12 ns), long enough for each bitline to swing fully into gndh. That is
about 0.6 pC a read against the architecture's 0.15 pC budget (31-33 mV on the
low MIM value of 17.8 pF), and no timing of done can meet the budget at this
corner (0.15 pC needs a pulse near 0.1 ns). MOS decoupling (inverted nfets, gate
on vdd, channel on gndh) is now placed beside the MIM in the generator's block
in the steps below, and the window's read side (8 + 8 + 15 mV) is met by that
capacitance while the per-read charge budget stays missed at ff_hot. With the
Miller capacitor at 3 pF the 21 pF step kept 50.2-55.3 deg of phase margin
active and 58.0-79.2 standby over the corners and an active output impedance of
0.79-1.15 kOhm (`signoff sim signoff/galram.toml loop`, schematic).

| decoupling | result | run |
|---|---|---|
| none | gndh_high 189.6 mV at ff_hot (samples 181-187 mV, sigma 2.1 mV) | `signoff sim signoff/galram.toml burst --corner ff_hot --samples 8` |
| 5.9 pF | nominal ff_hot peak 176.97 mV against about 184 before, gndh_high 183.1 mV at ff_hot (mean + 3 sigma, 8 samples) | burst, and the CI run of the README |
| 21 pF (199 devices, 1990 um2 of gate under the MIM) for the read charge the extracted bitlines will add, pull-up at 90 uA in a first cut | gndh_high 175.7 mV at ff_hot (8 samples), gndh_low 136.1 mV at sf_cold (was 131.0) | burst |
| 21 pF, pull-up back at 60 uA | nominal ff_hot peak 169.1 mV, sf_cold dip 143.7 mV | `signoff sim signoff/galram.toml burst --corner ff_hot,sf_cold --samples 0` |
| 6.3 pF, to bring the loop's crossover above 5 MHz (see the loop crossover note) | nominal ff_hot peak 177.0 mV | nominal ff_hot burst |

**A weak cell at sf_cold did not flip, because the bitline that is not driven
floated.** In the CI run of e7cf2dc, sample 4 of the sf_cold burst left cell 2
of word 15 unwritten (q - qb = -1.35 V at the cycle's end) and its next read
failed, which the wm bench missed because it holds the high bitline at VDD. The
write drivers pull only one bitline to ground and the other floats after
precharge. As the wordline opened, the cell pulled the floating bitline down to
0.39 V through its low node faster than the late driver pulled the other side,
and the pass gate then held q low against the cell's pull-up. Each bitline pair
now has a cross-coupled pair of 0.42/0.15 pfets to vdda
(`spice/galram_colio.spice`), whose high-side keeper turns on as the driven side
falls and pulls the floating bitline back up. The same sample then flipped with
0.35 ns of margin, and the eight sf_cold samples gave a flip margin of 0.35-0.61
ns, wl_pulse_flip 0.135 ns (mean - 3 sigma) and access 5.77 ns (`signoff sim
signoff/galram.toml burst --corner sf_cold --samples 8`, schematic).

**The active loop crossed over below 5 MHz at tt and hot.** The budget holds the
generator's output impedance to 1.5 kOhm up to a crossover of 5 MHz or more, and
the loop bench gave 4.8 MHz at tt, 4.2 MHz at ff_hot and 3.7 MHz at fs_hot (CI
run of ba8b238), 3.6 MHz at the two hot crossings (`make crossings`) and 5.6-6.4
MHz at the cold corners, with 50.2-55.3 deg of phase margin. Above the OTA's
corner frequency, o follows gndh through the Miller capacitor, so the loop
crosses over where the shunt's gm meets the capacitance on gndh (fc was
1.04-1.06 times gm(shunt) / (2 pi C_gndh) at all five corners), and that gm
falls with temperature because the shunt carries the pull-up's 60 uA (62 uA with
the array's leakage) in weak inversion. It was 1.53 mS at the cold corners, 1.25
mS at tt and 1.02 mS at the hot ones against 40-46 pF on gndh (20 pF of MIM at
its corner, 21 pF of MOS decoupling and the array), and the OTA's gm1 fell alike
(86, 68 and 55 uS), which kept the phase margin. A wider shunt gains little
(four times the width gives 7 % more gm at fs_hot and 10 % at tt at 62 uA, in a
sweep of the device alone), and with the current fixed by the budget the
capacitance on gndh had to come down, in the two attempts below (`signoff sim
signoff/galram.toml loop --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2`,
schematic, with the devices' gm and C_gndh from a copy of that deck which prints
them, C_gndh taken from the output impedance at 100 MHz).

| attempt | change | result |
|---|---|---|
| 1st | MOS decoupling from 199 devices to 70 (21 to 7.4 pF), C_gndh 32.4 pF at fs_hot | fc only 0.96 times gm(shunt) / (2 pi C_gndh) at fs_hot, because gm1 / cc then sits further below the crossover and adds less loop gain there, 7-8 deg more margin instead, fs_hot still below 5 MHz |
| 2nd, kept | spends that margin on an OTA active tail of 24 units instead of 16 (12 uA instead of 8 uA) and cuts the decoupling to 60 devices (6.3 pF), with the boost detector m5 at 1/4 of m3 to trip still at 2/3 of the tail, the clamp follower mcl at 12 um and the drain-kick capacitor on ibias at 62 fF for the 140 switched units | budget met at each corner |



| attempt | corner | fc active (MHz) | pm active (deg) | pm standby (deg) | zout active (kOhm) | supply active, generator and array (uA) |
|---|---|---|---|---|---|---|
| before | tt | 4.81 | 52.7 | 58.0 | 0.95 | 71.7 |
| before | ss_cold | 5.56 | 52.6 | 64.6 | 0.79 | 75.0 |
| before | ff_hot | 4.24 | 52.0 | 76.2 | 1.15 | 73.6 |
| before | sf_cold | 6.41 | 50.2 | 62.1 | 0.80 | 74.7 |
| before | fs_hot | 3.68 | 55.3 | 79.2 | 1.12 | 73.6 |
| 1st | tt | 6.37 | 60.3 | 65.3 | 0.96 | 71.7 |
| 1st | ss_cold | 7.22 | 59.7 | 70.8 | 0.79 | 75.0 |
| 1st | ff_hot | 5.71 | 60.3 | 82.2 | 1.15 | 73.6 |
| 1st | sf_cold | 8.57 | 58.2 | 69.5 | 0.80 | 74.7 |
| 1st | fs_hot | 4.80 | 62.4 | 83.7 | 1.13 | 73.6 |
| 2nd | tt | 7.17 | 52.0 | 66.0 | 0.98 | 75.5 |
| 2nd | ss_cold | 8.05 | 51.8 | 71.4 | 0.81 | 78.6 |
| 2nd | ff_hot | 6.44 | 52.3 | 82.7 | 1.18 | 77.2 |
| 2nd | sf_cold | 9.61 | 50.8 | 70.2 | 0.82 | 78.0 |
| 2nd | fs_hot | 5.35 | 54.5 | 84.0 | 1.15 | 77.2 |

The kept circuit pays in the read bump, and its other figures (schematic) are
below.

| figure | kept circuit | run |
|---|---|---|
| standby supply, loop bench | unchanged, 2.42-2.52 uA at the cold corners and tt, 6.26-6.83 uA with the array's leakage at the hot ones | `signoff sim signoff/galram.toml loop` |
| active crossover at the hot crossings | 5.29 MHz at ff_lv_hot, 5.18 MHz at sf_hv_hot | `signoff sim crossings/galram_crossings_high.toml loop --corner ff_lv_hot,sf_hv_hot` |
| least phase margin at the crossings | 48.4 deg active at ss_hv_cold, where the supply current reaches 80.1 uA | `signoff sim crossings/galram_crossings_low.toml loop --corner ss_hv_cold,fs_lv_cold` |
| nominal ff_hot burst | peak 177.0 mV (169.1 mV with 21 pF), dip 140.2 mV | `signoff sim signoff/galram.toml burst --corner ff_hot --samples 0` |
| nominal sf_cold burst | gndh within 143.8-168.0 mV | the same at sf_cold |
| wake at ff_hot | all bits right, gndh within 135.4-181.8 mV | `signoff sim signoff/galram.toml wake --corner ff_hot` |
| nominal standby at ff_hot | 6.28 uA, gndh at 152 mV | `signoff sim signoff/galram.toml standby --corner ff_hot --samples 0` |
| gndh from 0 V | 140 mV after 44-70 ns, peak 151.5-168.0 mV, generator alone 2.34-2.52 uA in standby | `signoff sim signoff/galram.toml gndh_settle --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2` |

## Sequencer and benches

**Every cell of the loop bench metastable at the operating point.** The array
drew 1.9 mA into gndh, and nodesets were released before the regulator settled.
In the loop bench each cell's '1' node is now held at vdd by a 0 V source, where
it sits anyway and which is harmless in AC. Because two arrays or two regulators
in one operating point did not converge either, the bench has one generator (the
core, with the loop's break ports) and one array.

**Loop phase margin printed as 417 deg at ss_cold.** The phase was unwrapped
across the sharp turn of a right-half-plane pole pair, which appears because the
break at the shunt gate leaves the loop through the Miller capacitor closed. The
bench now reports the wrapped phase at crossover, in (-360, 0], and breaks the
loop a second time at the OTA's input as a check (55-58 deg active, no such
poles).

**X on pre_n, wl_en and wen for the first half cycle in Icarus.** rst_n was low
from t = 0, so the asynchronous reset had no falling edge and the falling-edge
flops reset only at the first falling clock edge. The stimulus now starts rst_n
high at t = 0, and the first op (RST) gives it a real falling edge.

**A run with a missing d_cosim library or d_source file completed.** d_cosim and
d_source only print a message when they cannot load their file, and the
sequencer outputs then stay low. benches/seq.inc stops ngspice with `quit 1`
when the library is missing, and each whole-macro deck does the same for its
`.dsrc` file.

**Offset search read its decisions from q, which moved with the strobe.** The
first `sa_offset` deck took each bisection decision from q 1.5 ns after the edge
that fires sae, and at ss_cold q was still between the rails at that strobe for
81-86 of the 160 decisions in each of two samples. Column 0 of the two samples
read -2.9 and 7.6 mV there, -0.6 and 5.0 mV with the strobe 1 ns later and 0.4
and 4.3 mV from the latch nodes. Near balance both latch nodes fall to about
0.65 V at 1.5 V and -40 C, where its nfets and pfets are barely on, and their
difference grows with a time constant near 2 ns, while q moves only after a
latch node has crossed. The decision is now the sign of sn - snb at the strobe,
which gave the same 16 offsets in two ss_cold samples with the strobe 1.5 ns and
4 ns after sae's edge, and the deck prints the count of decisions still
unresolved (`unresolved`). In the macro the split at sae is over 1 V (burst, tt
and ss_cold), far from balance.

**Access monitor tripped by the mid-run reset.** The logic bench's monitor of
`pre_n` and `wl_en` against `ready` reported an access with ready low at the
instant of the asynchronous reset that the bench applies during a write. Reset
clears `ready` and both pulse flops in one time step and Icarus updated `ready`
first, a zero-width overlap of zero-delay simulation rather than a fault of the
sequencer. The bench's monitors now judge the pins 1 ps after each change.

**The sequencer's pulse outputs missed t_seq at the flow's slow corner.** In the
flow (`make flow`, ss_n40C_1v44 with the 5% derate) pre_n and wl_en settled 2.51
ns after the registers' clock against the 1.8 ns budget (the registered outputs
a, d, wen, ren and ready took 1.52-1.64 ns), with each pulse the XOR of a
rising-edge toggle flop and a falling-edge copy and one buffer on both ports,
taking 1.40 ns in the falling-edge flop (dfrtn_1, the only size of a
falling-edge flop with reset), 0.44 ns in the XOR and 0.67 ns in the buffer. A
flop with asynchronous reset takes 1.1-1.4 ns of the 1.8 ns at 1.44 V and -40 C
even into one gate, which leaves about 0.5 ns for logic, while the XOR cell is
two stages and not unate, so its worst arc counts for each transition, and the
shared drive of two 20 fF ports cost the rest (port buffers had cost 0.4-0.7 ns
more on each output, and the flow drives the ports straight from their cells).
Each pulse is now the OR of (launch & armed) over two pairs of flops that take
the accesses in turn (NAND into NAND, with separate flops and gates for each
port), where the launch flop rises on its pair's access and the armed flop, a
falling-edge copy of its complement, falls half a cycle later, so the rise
passes dfrtp_1 (1.13 ns into one gate), a NAND and a nand2_4 on the port and the
fall passes dfrtn_1 (1.15 ns) and the same two gates.

| pulse circuit | setup slack at ss_n40C_1v44 (ns) and result |
|---|---|
| XOR of a toggle flop and a falling-edge copy, one buffer on both ports | -0.711 |
| AND-OR cell (a22o_1) per port, which synthesis picks unless the NAND outputs are kept | -0.258 |
| pair flops, one gate driving both ports | -0.044 |
| pair flops, NAND into NAND per port (kept) | +0.070, with pre_n and wl_en at 1.66-1.73 ns and a and d at 1.33-1.60 ns, a hold slack of 0.059 ns at ff_n40C_1v95, no route violations and a skew margin of 0.18 ns with the address at most 0.22 ns behind wl_en (`make flow`) |

The pair flops' two return transitions are declared false for setup in the SDC,
because each occurs only while the pair's other flop is low and holds the pulse
off for half a period. Timed anyway on the same routed result they would leave
-0.098 ns (the armed flop's rise, 1.35 ns in dfrtn_1) and -0.063 ns (the launch
flop's fall, 1.27 ns in dfrtp_1), because the slower transition of each flop
with reset in the kit's library takes about 1.3 ns or more at this corner and
two gates after it take 0.5 ns, and no pulse with all flop transitions timed
fits 1.8 ns.

## Simulation time

**A whole-macro transient took 10 minutes for 155 ns.** `tran 10p` capped
ngspice's step at 10 ps over about 2,700 MOSFETs (15,580 points at 38 ms). With
`tran 0.5n` the sequencer's events and the 0.2 ns bridge edges set breakpoints
and the step control follows the circuit's edges (125 points a cycle, about 5 s
a cycle at tt).

**Netlist expansion took 130 s a run outside signoff.** Each kit MOSFET is a
subcircuit carrying copies of the binned model cards, and ngspice's subcircuit
and parameter expansion grows faster than the device count (with ngspice started
by hand in a scratch folder, a flat chain of nfets took 6.7 s for 1,000 devices
and 78 s for 2,000, and the whole macro of about 2,800 devices 130-200 s).
signoff's start-up file sets the kit's `ngbehavior=hsa`, with which ngspice
keeps only the model bin an instance uses, and the ff_hot burst deck, parsed and
expanded with no analysis, took 45 s and 2.4 GB with it against 199 s and 2.9 GB
without (five other runs sharing the machine; the ss_cold burst deck alone took
13.7 s, in "No ngspice setting made the whole macro faster"). A run under signoff therefore pays 14-45 s before it
simulates, and decks run by hand for design work need
the same line in a `.spiceinit` of their folder.

**KLU made the whole-macro transient slower.** On a 300 ns stretch of the
ss_cold pattern `.option klu` had cut the analysis time by a quarter, but on the
ff_hot burst deck over 200 ns, with eight runs sharing the machine, it took 7
min 27 s against 3 min 28 s with the default solver (tstep 2 ns in both, and 3
min 8 s at 0.5 ns without KLU), and it was not used then. Measured again on the
present decks, one run beside the other, KLU took 1.9 minutes for the ss_cold
burst against 2.9 with SPARSE with the same figures to five digits, and
ngspice's account of a 100 ns stretch at tt showed the same 140 time points and
iterations with the analysis down from 16.1 s to 5.3 s (matrix reordering 5.1 s
to 0.03 s). `[spice] options` now selects KLU.

**CI took far longer than 30 minutes.** The `.ci/run` on a clean clone of
b4020ae took 72 minutes on 8 cores (572 run-minutes, burst 258 and pattern 240)
with single runs of up to 25-30 minutes, most of the spread coming from the
transient's operating point ("Whole-macro operating points fell back to gmin stepping"). The changes and the clean-clone runs
that judged them are listed below. The last runs meet the 45-minute bound with
2.8 to 8.5 minutes to spare (7.8 in the last) and misses the 30-minute aim and the 1.5-minute burst, which
stay in `signoff/pending` (`ci_time`). A whole-macro run took 1.2-1.3 times as
long with four or five at once as alone (ss_cold burst, 104 s alone), and a
2-core machine would need about two hours, CI's hard limit. Nothing else may run beside CI, because eight whole-macro runs hold
18 GB of the machine's 23.

| change or run | figure | source |
|---|---|---|
| 0.5 ns step cap and `xtrtol=7` (above) | the b4020ae run | `.ci/run` |
| 2 ns step cap | 12% less on the ss_cold pattern, because the points gather at the edges | ss_cold pattern |
| `.ic` on the sense amplifiers' output latches | the slowness moved between samples (sf_cold burst sample 8's operating point from 2,795 to 547 iterations, sample 5 from 2.8 to 24.7 minutes) | CI |
| switches for the initial state ("Whole-macro operating points fell back to gmin stepping"), flat sense amplifier output stage | run times in the table after this one, no run over 1.3 times its bench's median, 240 run-minutes over the CI's runs (pattern 14, burst 40, standby 8, skew 3 taken as the burst at tt) plus 8 for the small benches, each run 1.1-1.5 times slower with eight at once (the ss_cold burst 162 s with six runs on the machine against 147 s, an sf_cold burst sample of the first macro 405 s in CI against 273 s with two other runs), and so about 34-46 minutes expected on 8 cores, over half of it in the pattern | two to six whole-macro runs at once, schematic |
| clean clone of e7cf2dc | 50 minutes, `signoff run` 2,963 s. The wake deck's three runs (199 cycles for a 4 us standby, 9.4 minutes each) started 41 minutes in and alone set the last 9 minutes, and eight whole-macro runs outside CI shared the machine for six minutes, when the out-of-memory killer ended nine pattern runs (exit code -9) and left no pattern row judged | `.ci/run` |
| settled standby in a separate deck, with the operating point taken in standby | `benches/wake_settled.sp` 16 cycles and 2.1 minutes at tt, the wake deck 29 cycles and 3.4-4.0 minutes with the start from 0 V and the short standby | wake, wake_settled |
| `bypass=1` | 10% less time, iavg moved by 1.4%, not used | tt burst |
| `reltol=2e-3` | nine writes failed, not used | tt burst |
| 1 ns step cap in the burst | 13-16% less time at tt and none at ss_cold. Against a 0.25 ns cap both caps scattered alike at tt (iavg 197.6, 204.1 and 200.6 uA for 1, 0.5 and 0.25 ns, gndh within 1.2 mV), but at ss_cold the 1 ns cap moved the access by 0.10 ns against 0.03 ns for 0.5 ns, and the burst keeps 0.5 ns | burst sample 1, decks run by hand from the CI's run folder |
| 1 ns step cap in the pattern (read data and gndh's extremes) and the standby bench (nothing switches) | all pattern bits right, gndh's extremes moved by up to 3 mV at ss_cold (140.0-169.3 mV against 141.4-166.2 mV) | `signoff sim signoff/galram.toml pattern --corner tt,ss_cold --samples 0` |
| clean clone of fba9079 | SIGNOFF PASS with all rows met, but `make check` took 2,935 s (49 minutes), 370 run-minutes on 8 cores held at eight runs from start to end, of which the pattern took 178 (14 runs of 12.8 minutes) and the burst 126 (40 runs of 3.2) | `.ci/run` |
| standby bench 540 ns instead of 1,040 ns at a 1 ns cap (same current to 1 nA), the pattern at the 1 ns cap, the d_cosim library, stimulus and tables built beside the tests (`make -j4 check`) | clean clone of ba8b238, SIGNOFF PASS with `make check` at 2,685 s (44.8 minutes), 362 run-minutes, the pattern 153 (10.9 minutes a run), the burst 123, the standby 7.7 (1.0 minute a run), the build and the tests 50 s | `.ci/run` |
| KLU as the linear solver, then the array extracted, the skew rows at ss_cold and sf_cold and the pattern back at a 0.5 ns cap | clean clone of 9a0e832, SIGNOFF PASS with `make check` at 2,648 s (44.1 minutes), about 290 run-minutes, the pattern 134 (9.4 minutes a run), the burst 101 (2.4), the OTA fault on the wake bench 4.7 minutes after the spec check | `.ci/run` |
| the wake rows listed ahead of the short runs, so that CI's last minutes stay full, and the OTA fault on the settled-standby wake bench | clean clone of c1b754d, SIGNOFF PASS with `make check` at 2,188 s (36.5 minutes), 260 run-minutes, the pattern 122 (8.6 minutes a run), the burst 82 (2.0, and 1.9-2.3 at ss_cold), the faults 2.8 minutes | `.ci/run` |
| the same circuits again (results, plots and docs changed) | clean clone of a678cc0, SIGNOFF PASS with `make check` at 2,472 s (41.2 minutes), the spec check 2,223 s against 1,952 s, so two runs of the same code differ by about 14 % | `.ci/run` |
| the same circuits once more (docs changed) | clean clone of 07872ab, SIGNOFF PASS with `make check` at 2,531 s (42.2 minutes), 303 run-minutes kept at eight runs from the first to the 38th minute of the spec check, the pattern 136 (9.9 a run) and the burst 107 (2.6 a run) | `.ci/run` |
| ngspice's integration method and tolerances (gear, `xtrtol` 10-40, `chgtol`, `abstol`, `itl4`, `rshunt`) against a tight reference (next note) | none ran faster at equal accuracy: the faster ones moved a figure by more than the present setting's own error (the flip margin by up to 0.2 ns, the current by 3 %, and one read failed); the accurate ones took 25-70 % longer | the ss_cold burst of sample 0, decks run by hand |
| the reset and the wake count ahead of the first access at 5 ns a cycle in the burst, pattern, skew and model decks (`wait_period_ns`), the accesses still at 40 MHz | decks run by hand: the ss_cold burst of sample 0 with the same figures to five digits on 1,361 time points against 1,561, the ss_cold pattern with the same errors and gndh extremes on 6,699 against 6,899, the model's reference on 348 against 548; clean clone of 300d670, SIGNOFF PASS with `make check` at 2,309 s (38.5 minutes), 273 run-minutes, the pattern 132 (9.2 a run), the burst 85 (2.1 a run, 2.0-2.6 at ss_cold), the skew 18; over the mismatch samples the figures moved by the numerical error in "No ngspice setting made the whole macro faster at the same accuracy" (gndh's low at sf_cold from 131.2 to 135.5 mV, the least flip margin from 0.090 to 0.088 ns, the rest by under 0.5 %) | `.ci/run` |
| the same decks again (the ops key renamed, docs changed) | clean clone of 43de503, SIGNOFF PASS with `make check` at 2,234 s (37.2 minutes), 265 run-minutes, the burst at ss_cold 2.0-2.4 minutes a run, every figure as in the run of 300d670 | `.ci/run` |
| the periphery drawn (flat extractions with numeric sizes), huge pages, device bypass, the leaves' configurations beside the macro's, on a host about 2.3 times slower than the one above | clean clone of fbe0c03, SIGNOFF FAIL: `gndh_high` read 238.6 mV at sf_cold, because bypass left the generator's bias off in four of eight samples ("The transient waited on memory"); the macro's spec check took 2,874 s | `.ci/run` |
| the same without bypass | clean clone of f29d264, SIGNOFF PASS on all six configurations with `make check` at 3,872 s (64.5 minutes), 507 run-minutes, the pattern 252 (17.6 a run), the burst 131 (3.1 a run), parse and expansion 9 s a burst run and 17 s a pattern run; two ss_cold bursts at once took 6.14 run-minutes against 6.40 in that run, so the 2-core estimate is about 245 minutes | `.ci/run` |
| the same circuits again (docs and comments changed), on a faster host | clean clone of bb7127c, SIGNOFF PASS on all six configurations with `make check` at 2,184 s (36.4 minutes), 289 run-minutes, the pattern 148 (10.4 a run), the burst 74 (1.9 a run, 2.1 at ss_cold samples 1 and 2), every figure as in the run of f29d264; the same two ss_cold bursts at once took 98.6 and 92.5 s against 125.7 and 123.6 s in that run (1.30), so the 2-core estimate is about 111 minutes | `.ci/run`; `signoff sim signoff/galram.toml burst --corner ss_cold --samples 2 -j 2` in that clone |
| two leaves' implants widened (layout only; no device, area or figure changed), on a host of the slower kind | clean clone of 2b58339, SIGNOFF PASS on all six configurations with `make check` at 4,047 s (67.5 minutes), 527 run-minutes, the pattern 247 (17.6 a run), the burst 144 (3.6 a run), every figure as in the run of bb7127c; the same two ss_cold bursts at once took 218.9 and 199.7 s against 238.6 and 222.6 s in that run (1.10), so the 2-core estimate is about 241 minutes | `.ci/run`; `signoff sim signoff/galram.toml burst --corner ss_cold --samples 2 -j 2` in that clone |

| bench | corner | run time (s) |
|---|---|---|
| burst | tt, ss_cold, ff_hot, fs_hot | 127, 147, 148, 115 |
| burst | sf_cold, eight samples | 131-183 (172-822 before) |
| pattern | tt, ss_cold, sf_cold, ff_hot, fs_hot | 531, 619, 658, 630, 467 |
| pattern | 1.35 V and 0 C | 496-594 |
| standby | ff_hot | 86 |

**No ngspice setting made the whole macro faster at the same accuracy.** The
ss_cold burst deck of sample 0, written by `signoff sim signoff/galram.toml burst
--corner ss_cold --samples 0` and run by hand from its folder with signoff's
start-up file, alone on the machine: parsing and expansion took 13.7 s and 2.29 GB
before any analysis, the operating point (239 iterations, dynamic gmin stepping)
and the first step about 9 s, and the 440 ns transient 82 s, with 1,868 time
points (307 rejected by the truncation test), 8,247 iterations and, for each,
8.6 ms of device evaluation and 2.4 ms of factoring. The matrix has 14,866
equations for 1,103 circuit nodes: the kit's MOSFET cards set `rbodymod = 1`
and `nrd = nrs = 0.14/w`, so each of the macro's 2,750 transistors carries five
internal nodes. Each setting below ran the same deck; the reference is
`xtrtol=1 reltol=1e-4` with a 0.1 ns step cap, where trapezoidal and gear
integration agree to 1 ps, 0.01 mV and 0.05 uA. Times are the transient analysis
with four or five runs sharing the machine (the present setting took 105 s and
129 s in two such batches).

| setting | analysis (s) | points | access (ns) | gndh min, max (mV) | iavg (uA) | flip margin (ns) | split (mV) |
|---|---|---|---|---|---|---|---|
| reference, trapezoidal | 503 | 11,207 | 6.017 | 139.99, 161.23 | 149.10 | 0.799 | 1,303 |
| reference, gear | 641 | 14,228 | 6.018 | 139.99, 161.23 | 149.05 | 0.800 | 1,303 |
| present: trapezoidal, `xtrtol=7`, 0.5 ns cap | 105-129 | 1,868 | 6.421 | 139.48, 161.26 | 149.40 | 0.762 | 1,252 |
| 0.25 ns cap | 130 | 2,442 | 6.037 | 140.13, 161.33 | 149.91 | 0.763 | 1,292 |
| gear | 181 | 2,818 | 6.008 | 139.93, 161.08 | 148.48 | 0.835 | 1,295 |
| gear, `xtrtol=15` | 132 | 1,957 | 5.972 | 139.29, 160.92 | 149.01 | 0.768 | 1,245 |
| gear, `xtrtol=40` | 84 | 1,269 | a read failed (q4) | 141.39, 161.77 | 151.10 | 0.583 | 961 |
| `xtrtol=10` | 100 | 1,615 | 6.303 | 143.27, 161.38 | 149.68 | 0.537 | 1,251 |
| `xtrtol=15` | 79 | 1,317 | 6.313 | 137.76, 161.32 | 151.18 | 0.977 | 1,331 |
| `chgtol=1e-13` | 64 | 1,106 | 6.269 | 141.71, 161.18 | 144.61 | 0.906 | 1,263 |
| `chgtol=3e-14` | 90 | 1,444 | 6.179 | 141.69, 161.34 | 156.37 | 0.755 | 1,185 |
| `abstol=1e-10`, `itl4=30` or `rshunt=1e12` | 111-131 | 1,868-1,884 | 6.421-6.422 | 139.43-139.48, 161.12-161.26 | 149.27-149.56 | 0.762-0.764 | 1,252-1,253 |

The rejected points come from the truncation test, not from Newton (a larger
`itl4` changed nothing), and the looser truncation settings scatter the figures
both ways. The present setting stays: its error is on the safe side of every
limit at this corner, and R31 in doc/design_review.rst gives it at four corners.
Neither target of `ci_time` can be reached by a setting: the burst run at ss_cold
spends 23 s before its transient even alone, and its transient would have to
lose a third of its points.

**Whole-macro operating points fell back to gmin stepping.** Plain Newton failed
at the cold corners for most mismatch samples (sf_cold burst, 6 of 8), and
ngspice fell to dynamic and then true gmin stepping (200-2,800 iterations) at
0.32 s an iteration against 9 ms. At -40 C some nodes are held only by the
junctions' gmin of 1 pS, such as the inner nodes of the predecoder's NAND3
stacks while `wled` is low, and Newton moved them by volts between iterations
(with the transient operating point deselected, the dump of sf_cold sample 5's
last iterate marks `xrowdec.xpbn1.m1`/`m2` at -1.7 V/-0.5 V and `pbn1` at 1.5
V/2.0 V), or else, depending on the sample, the start fell into the gndh cluster
(gndh near 0.9 V, the cells' free nodes above VDD) through pull-up mirrors whose
bias starts at 0 V. Each iteration was slow because ngspice re-imposes all 272
`.ic` nodes (a node of every cell at 1 and the sense amplifiers' output latches)
on each operating-point iteration, searching all 15,285 equations for its row.
The initial state is now held by switches (galram/stimulus.py) that tie each
held node to a rail at VDD through 1 Ohm until 15 ps and then open to 1e15 Ohm,
which cost what a resistor costs, hold through each gmin-stepping rung where
dynamic gmin stepping discards a `.nodeset`, and leave the figures the same to
within 0.02 ns, 0.003 mV and 0.02 uA (samples 3 and 5, decks run by hand from
signoff's run folders). The whole-macro decks also deselect ngspice's transient
operating point (`optran 1 1 1 0 10u 0`), because that last resort runs on from
an unsettled state without an error (on sample 5 it left `stby` at VDD/2 with
its d_source output still unknown, and without the analog and event alternation
it also flipped a sense amplifier's output latch and left gndh at 0.58 V).

| operating point | iterations | loading | run |
|---|---|---|---|
| `.ic`, plain Newton (sf_cold burst, 8 samples, two runs at a time) | | | 2.9 minutes |
| `.ic`, dynamic gmin stepping (the same) | | | 5.1-6.0 minutes |
| `.ic`, true gmin stepping (the same, sample 5) | 2,036 | 660 s | 13.7 minutes |
| switches (sf_cold burst sample 5) | 465 | 5 s | 3.0 minutes |
| switches and the flat sense amplifier output stage (below), any run | 200-470 | 3.5-5.5 s | |
| the same, where true gmin stepping is still reached (sf_cold burst sample 3) | 2,200 | 20 s | |

These were tried on sample 5's operating point alone and not kept:

- `.nodeset`s on each cell's free node at 150 mV and on the predecoder's stack
  nodes as a start for plain Newton, which converged in 60 iterations with those
  nodes at their solved values (about 1 mV) but not at 0 V, and so are no fix
- gmin 1e-11 and 1e-10, gshunt 1e-12 to 1e-10, abstol 1e-10, KLU and spice3 gmin
  stepping from 1e-2, 1e-7 or 1e-9, which did not converge or were slower
- source stepping, unfinished after 12 minutes

**The sense amplifiers' output stage held 22 of each column's 29 devices.** Its
SR latch was built from gates (two inverters, two NAND2 gated by sae, a NAND2
latch and the output inverter) in helper subcircuits whose sizes were
expressions (`w={wp}`, `ad={wp*0.29}`), and such instances cost more to expand
and hold than devices with literal sizes (200 inverters took 3.7 s and 433 MB
against 1.5 s and 342 MB written flat, tt, a deck of nothing else run by hand).
The output stage is now two buffer inverters, two nfet stacks footed by sae and
a four-device keeper ahead of the output inverter, 14 devices written flat
(`spice/galram_sa.spice`). Parsed and run to its operating point beside the old
one, the burst deck at tt took 27 s against 46 s to parse and expand, with
14,585 equations against 15,285 and 2.26 GB against 2.44 GB. q is also faster,
with access 2.835 ns against 2.874 ns at tt and a mean of 5.65 ns against 5.79
ns over the sf_cold samples (burst, schematic), and iavg is 192.4 uA against
194.0 uA at tt.

**Address launched 1 ns late read the previous row.** With `a` and `d` launched
1.0 ns after `wl_en` and `wen` (skew bench, tt), the two reads after a change of
row returned the previous row's word (32 wrong bits, nothing overwritten),
because the skew stage in the decoder's enable path covers 0.4 ns (run clean at
tt), not 1 ns. The sequencer's outputs are now specified to lag `wl_en`/`wen` by
at most 0.4 ns, which the flow bounds (`flow_skew`: the address at most 0.22 ns
behind `wl_en`, `make flow`). A larger bound would cost access time in the skew
stage.

**Three d_cosim copies of the sequencer crashed ngspice.** Three instances of
the Verilator model, used to launch groups of outputs apart, ended ngspice with
a segmentation fault (exit -11). One instance now answers 0.1 ns early, and a
0.1 ns XSPICE buffer on each output is lengthened by the launch skew for the
group a row delays.

**XSPICE devices cut the truncation tolerance to 1.** ngspice lowers trtol from
7 to 1 wherever an XSPICE device is present, which doubled the time points of an
access cycle (about 220 against 105). `xtrtol=7` is set in `[spice] options`,
and the sequencer reaches the analog circuit only through 0.2 ns ramps.

**GNDH started at 0 V or swung to 377-461 mV at the start of whole-macro runs.**
The decks set both storage nodes of each cell by `.ic`, the '0' node at 0 V
although it sits at gndh. The 256 clamps at 0 V took the pull-up's current and
held gndh near 0 V at the operating point, and the generator then started up
from 0 V in the wake cycles and overshot (to 461 mV at ss_cold in the second CI
run, where four reads failed). With gndh also held at 150 mV by `.ic`, the two
clamps fought and the OTA output sat at a rail (377 mV in one tt sample of the
first run). The fault lay in the benches' initial states, not in the regulator.
Only the node that holds a 1 is now set (at VDD), the '0' node is free and gndh
gets a `.nodeset` at 150 mV, and the generator's start-up from 0 V is left to
the `wake` bench (R4), whose deck holds gndh at 0 V for its operating point.

**The standby figure was taken inside a recovery.** The standby bench entered
standby one cycle after reset and averaged its current over 640-1040 ns, while
gndh was still coming back from the collapse on entering standby (R14). The deck
now holds the macro's stby pin at vdd from t = 0, so its operating point is the
settled standby state, and prints gndh there as gndh_stby_mv. At ff_hot it gives
6.63 uA and 145.3-157.9 mV (mean + 3 sigma and mean - 3 sigma, 8 samples,
`signoff sim signoff/galram.toml standby --corner ff_hot --samples 8`,
schematic).

**A whole-macro run spent a fifth of its time expanding parameterised
subcircuits.** On the host of the drawn periphery's work (an AMD EPYC machine of
this kind, about twice as slow as the host that measured the 37-minute runs
above), the ss_cold burst of sample 0 on the extracted array and the periphery's
schematics took 240 s alone: about 50 s to parse and expand, 6 s for the
operating point and 191 s of transient (1,668 points, 7,851 iterations). A flat
chain of 3,000 kit MOSFETs expands in 11.7 s, but the same 3,000 inside a
subcircuit whose sizes are parameters (`w={wn}`, as the periphery's inverters and
gates were written) took 279 s and 3.1 GB, and the same hierarchy with numbers
10 s: with a size known only after parameter expansion, ngspice cannot drop the
model bins an instance does not use. The drawn leaves' extractions are flat with
numeric sizes, so a burst run there takes about 10 s before its operating point
instead of about 50 s, and 2.18 GB instead of 2.26 GB. The array's 6,880 wiring
capacitors cost 9 s of that expansion and stay.

**The transient waited on memory.** Each kit MOSFET carries its own copy of its
binned model, so a run holds 2.3 GB and walks it on every iteration (the device
evaluation was 71 % of the transient, 4.6 us a device). Backing glibc's heap with
transparent huge pages (`GLIBC_TUNABLES=glibc.malloc.hugetlb=1`, exported by the
Makefile) cut the same run's transient from 191 to 175 s on the same 1,668 points,
with `burst.txt` identical byte for byte. ngspice's device bypass, which keeps a device's currents while its terminal
voltages stay within the tolerances, spares most idle cells: the drawn macro's
burst at tt and ff_hot took 130 and 135 s of transient against 160 and 150 s
without it, two runs of each side by side, and its figures on sample 0 at four
corners erred from R31's reference settings by no more than the present
setting's. It failed in the first clean-clone CI run with it (of fbe0c03):
in samples 3, 6, 7 and 8 of the sf_cold burst the macro drew 86-88 uA instead of
about 165 uA and gndh rose to 195-206 mV, so `gndh_high` read 238.6 mV against
190. The generator's active bias had stayed off: its mirrors hang on the 0.2 uA
`ibias` line, whose nodes move by less than the tolerances from one step to the
next, so bypass kept their devices' old currents. Sample 3's deck run by hand
without bypass gave 163.8 uA and 168.0 mV. Bypass is not used.
The pattern at a 1 ns step cap, which the keeper's margin
would allow (`sa_keeper`), was 8 % faster at sf_cold with the same bits and gndh's
extremes within 0.8 mV, and is not used: the keeper's flip in R30 was a numerical
event of one long step, and 8 % does not pay for that risk.

**The model's planted fault would not draw at the pitch.** The old fault lengthened
the decoder's skew stage in the schematic; with the decoder drawn, the macro
simulates its extraction and a schematic slip only fails LVS. Lengthening the
drawn skew nfet to 4, 6 or 14 um overran its cell row (DRC and LVS failed, and the
model deck's operating point did not converge at 14 um), and a replica pass gate
ten times too long moves the model by nothing, because the replica term is only
0.07 ns of a 4.9 ns access at ss_cold. The planted circuit fault is now the timer's
two output stages left at the unit size in the netlist and the layout alike
(`tests/faults/timer_output_unit_size.patch`): LVS matches, the timer's own row
finds it in seconds, and the model's access at ss_cold moves from 4.90 to 7.70 ns
(`signoff sim signoff/galram.toml model` on the planted copy).

## Model bench

**The array's leakage read 590 uA at -40 C.** The first leakage sweep ran on the
array as the decoder deck left it, with all cells free, and some cells came out
of the operating point half-way, both nodes near VDD/2, and drew crowbar current
(590 uA at -40 C, then 124 uA at -35 C as the sweep moved on). The model bench
now writes switches that hold a checkerboard in the cells, as the whole-macro
decks do, and the leakage counts their current with the supply's.

**One temperature of the leakage sweep had word 15 selected.** With the row
decoder in the same deck, the DC sweep at 35 C converged with `wl15` and `rwl`
at 1.8 V although `wl_en` was low, and each point of the sweep took about 7 s.
The leakage now has a separate deck, the array alone with its wordlines held at
0 V and its bitlines at VDD (`benches/model_leak.sp`, 6-8 s).

**gmin set the array's leakage at low temperature.** With ngspice's default gmin
of 1 pS from each of about 2,000 nodes near VDD, the array's leakage sat at
2.6-2.7 nA from -40 to -10 C. With `.option gmin=1e-15` in the leakage deck the
array reads 0.12 nA at -40 C and the same 745 nA at 125 C (tt, schematic).

**The decoder deck took two minutes for 8 ns.** `tran 2p 8n` capped the step at
2 ps over about 2,300 MOSFETs. The deck now runs `tran 10p 20n 0 100p`, whose
step follows the edges (25-31 s a run under signoff, of which 10-20 s is netlist
expansion).

**The block decks' windows ended before a slow decoder finished.** With the skew
stage at 1.5 um (the planted fault), `rwl` rose after the 8 ns window of the
decoder deck, and the bench stopped with a failed measure instead of giving an
access time. The decoder deck now has a 20 ns window and the sense deck 16 ns,
so a slow circuit gives a long access that its rows then judge.

## Layout

The first four notes came from the first Magic check of the array's GDS
(`drc(full)`, by hand), and KLayout's deck found none of them.

**The wordline's poly contact lacked its enclosure.** Magic (licon.8a) wants
0.08 um of poly beyond a poly contact on two opposite sides. The wordline poly
is 0.15 um wide and the contact 0.17 um, and along the line the contact's top
and bottom strips had only the pad's 0.05 um on each side. The pad now reaches
0.08 um above and below the contact.

**The shared gndh diffusion was read as p-diffusion.** The diffusion that joins
two columns' pull-down sources at the column boundary lay outside the n-implant,
which ended at the cell's edge. Magic took that part for p-diffusion, reported
the gndh contact as split between two contact types and added latch-up errors
(LU.3) beside it. The n-implant now covers the joining diffusion with 0.125 um
to spare.

**Magic's check of the hierarchical GDS.** With the cells placed as references,
Magic reported 543 errors of the kind "can't abut or partially overlap between
subcells" and n-well enclosure errors wherever a pull-up's diffusion crossed
into the next row's cell, although the shapes were legal once flattened. The
script now writes galram_array as one flat cell (0 errors in Magic and KLayout).

**The replica column's vss line stopped short of its via.** The met2 line ended
0.025 um past the via, where met2.5 wants 0.085 um. It now reaches 0.2 um past.

**The macro's benches probed cells that the extraction no longer had.** With the
array extracted, the first burst stopped with "no such vector
xdut.xarray.xr15.xc0.q". The extraction is flat and names a cell's node
`xr15_xc0_q`, and signoff maps a deck's hierarchical probe onto it only for a
block placed in the deck itself (the loop bench's `xarr`), not inside the
macro's top. The cells' initial-state switches had the same names, and because a
switch on a missing node makes a new node without any error, those cells would
have started from nothing. The stimulus, the burst deck and post and the model's
array deck now name the extracted nodes (`xdut.xarray.xr15_xc0_q`), and the loop
bench no longer holds the dummy row's nodes, which are tied in the cell and have
only Magic's names.

**An idle sense amplifier's keeper flipped in one time step.** The first pattern
on the extracted array failed at sf_cold, where in the ninth write of a run of
sixteen `q5` fell with `sae`, `ren`, `ns` and `nr` all at 0 V. Between two
accepted time points 0.46 ns apart, where wordline 8 began to rise, the output
keeper's `hold` went from 1.50 V to 0.11 V, which no device current in the
amplifier can do. The same deck held with SPARSE in place of KLU (18 minutes
against 6), with the array's schematic, and with KLU at a 0.5 ns step cap in
place of 1 ns, which took no longer. The pattern now runs at a 0.5 ns cap, as
the burst does (`signoff sim` of a copy of the pattern deck with the amplifier's
inner nodes saved, at sf_cold).

### The periphery drawn

The next notes came from drawing the decoder, the column periphery, the sense
amplifiers and the timer at the array's pitch (`layout/rowdec.py`, `colio.py`,
`sa.py`, `rtimer.py`) and signing each off alone (`signoff/galram_<leaf>.toml`).

**The decoder missed its share of the access budget by half.** Into a wordline
with the array's extracted load, `wl_en` at the pin to the selected wordline took
2.59 ns at ss_cold on the schematic against the 1.7 ns that the access budget
gives address, enable and wordline. Most of it was the skew stage: two
long-channel inverters whose pfets slow 2.2 times from tt to ss_cold (1.19 ns
there). The stage is now one slow falling edge, a 0.42/1.4 nfet with a short
pfet that resets it at once, followed by a 0.84/2.52 inverter; an nfet of long
channel slows only 1.5 times from tt to ss_cold, so the stage still covers more
than 0.4 ns of late address at every skew corner (the skew rows, 0 bits at tt,
ss_cold and sf_cold on the extracted decoder). The wordline driver's series pfets
went from 3 to 4.5 um, the row NAND2's nfets to 1.26 um and the buffers of the
input, predecode and enable paths up one size. The first extraction then read
1.75 ns, because the drawn wled, pa and pb lines carry 8-11 fF each; the nfet's
channel went to 1.4 um with a larger second inverter, and the row now reads
1.635 ns at ss_cold on the extraction (`rowdec_delay`).

**The sense enable line carries five times its estimate.** The drawn `sae` runs
84 um along the sixteen slices and extracts at 69 fF against the 14 fF the
schematic assumed, so its 10-90 % edge at ss_cold is 0.51 ns and sae to q went
from 0.43 to 0.51 ns (rising) and 0.44 to 0.56 ns (falling) at sf_cold (the model's
sense deck run by hand on the extraction and on the schematic, nominal). The
timer's row (`rtimer_delay`, rbl to sae at ss_cold) reads 0.765 ns on the
extraction against 0.650 ns on the schematic, inside its 1.2 ns share.

**Magic's rules that KLayout's deck let pass.** A poly contact wants 0.235 um to
p-diffusion, not the generic 0.19 um (293 markers in the column periphery); tap
contacts want 0.12 um of tap beyond them; tap implants of one type may not meet
diagonally 0.31 um apart; NPC on neighbouring pads needs its own spacing; and a
latch's substrate strip between two full-width n-wells counts as untapped
(LU.2), because Magic's tap reach does not cross an n-well. Each was mended in
the script that drew it (the rows re-spaced, taps inset, substrate taps at the
sense amplifier's slice sides). KLayout also found contacts off the 5 nm grid in
the decoder, whose coordinates are now snapped.

**Supply contacts joined only through li.** LVS of the column periphery found two
supply contacts open where a tap's li strip ended early, and the vdda and vss
contacts reached their rails through 2 um of li, which a capacitance-only
extraction hides. The strips now run their full length and the contacts are
strapped on met1.

**The offset bench's columns lost their names.** `benches/sa_offset.sp` named
each column's latch nets inside a control loop (`xs{$c}`), which signoff does not
map onto the extraction's flat names, so the bench broke on the drawn sense
amplifiers. It now names each latch net explicitly. The same rename
(`xs5.holdb` becomes `xs5_holdb`) applies to the macro's initial-state switches
and the model's sense deck; a test now checks that every node the initial state
holds is a net of the leaf's extraction.

**The keeper was never short of margin.** The new `sa_keeper` bench runs a read
and then writes with `sae` low through all sixteen columns, with the bitlines
driven as a write drives them. At sf_cold the stacks never open in a write (ns
and nr stay under 15 mV), and the keeper's margin to its trip is 416-497 mV on
the schematic and 447-492 mV on the extraction over 8 samples; the deepest write
dip, 44 mV on `hold` at fs_hot on the extraction, leaves 553 mV. The flip seen in
the first pattern on the extracted array was therefore a numerical event of one
long time step, not a weak keeper. The stacks' inner nodes are now drawn as bare
0.25 um diffusion between the two gates, which cuts the charge they can take.

**Implants short of their diffusions.** The column
periphery's n- and p-implants ended at x = 91.585 um, 0.065 um past the
diffusions of its control gates' last contacts (x = 91.52), and the timer's
implants began at 84.90 um, 0.12 um before the diffusions of its first inverter
(85.02); the kit's rules nsd.5a and psd.5a want 0.125 um. Neither the kit's
KLayout deck nor Magic checks the rule, so signoff passed both leaves. The
implants now reach 0.125 um past (`layout/colio.py`, `layout/rtimer.py`), and
`tests/test_implants.py` checks the rule on each drawn leaf.
