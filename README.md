# galram

galram is a 16-word x 16-bit single-port SRAM macro on SKY130 (nfet_01v8, pfet_01v8,
cap_mim_m3_1) for a microcontroller's always-on domain, working from 1.5 to 1.95 V and
-40 to 125 C. Its technique is dual-ground write assist: every cell's NMOS sources sit on
an elevated ground, GNDH, regulated at 150 mV above GND by an on-macro shunt regulator,
while the write drivers pull a bitline to true GND, so the low storage node is driven
below the cell ground and the cell keeps a strong pull-up for read stability. A
replica-bitline timer ends every access, latch-type sense amplifiers with PMOS isolation
read the bitlines, and a clocked SystemVerilog sequencer runs the cycle. The circuits are
hand-written ngspice subcircuits, one block a file in `spice/`, and every leaf but the
GNDH generator is drawn at the array's pitch by a short gdstk script in `layout/`.

The GNDH generator keeps gndh in its 110-190 mV window through both mode changes. Its
current sources all hang on the always-biased `ibias` line and the active ones are
switched at their drains, so the 60 uA pull-up is back within nanoseconds of `stby`
falling; a capacitive kick moves the shunt gate with each mode change; and a floor clamp
and a start-up boost bring gndh up from 0 V within the sequencer's four wake cycles after
a reset with the supply and `ibias` already up. At power-up the datasheet's longer wait
applies, with `stby` held low.

```
 clk rst_n ce we addr[3:0] din[15:0] stby                       vref ibias stby
   |                                                               |
 [galram_seq] SystemVerilog; d_cosim (Verilator) in ngspice    [galram_gndh] 5T OTA -> NMOS shunt,
   | pre_n wl_en wen ren a[3:0] d[15:0] ready                      |  60/2 uA pull-up, 20 pF MIM
                                                                   |  + 6.3 pF MOS decoupling
   v                                                               | gndh: every cell's source rail
 [galram_rowdec] wl0-15, rwl (dummy row), wle --> [galram_array] 16x16 6T + dummy row + replica column
   ^ done                                       | bl/blb0-15                 | rbl
   +--------------+                       [galram_colio] precharge/eq (after wle falls), write
                  |                       drivers to GND on wen & wle & precharge-off & !done,
                  |                       cross-coupled bitline keepers
                  |                       [galram_sa] 16 latch VSAs, PMOS isolation, keeper set by sae --> q0-15
             [galram_rtimer] <-- rbl;  done (every access), sae = done & ren (reads only)
```

## Results

Every row that `signoff run signoff/galram.toml` judged: the locked rows of
`signoff/galram.limits.toml` and the project's own rows of `signoff/galram.toml`. Each
row's limit and status are signoff's own words from its `spec/table.md`; the corner
columns hold the figures it wrote for the row (`spec/values.csv`: for a row over
samples, mean - 3 sigma and mean + 3 sigma, or the sigma, or each sample's figure where
every sample is judged). The whole-macro rows and the loop run on the extractions
(capacitance only) of the array, the decoder, the column periphery, the sense
amplifiers and the timer, with the GNDH generator's schematic. signoff words their
status "on the schematic" while any block in the netlist is a schematic, so the last
column names the netlist, taken from each run's `cells.spice`. `model_agreement` and
`model_access` set the real-number model against the same netlists. A pending
row's reason is its line in `signoff/pending`. `make results` writes the table
(`python3 -m galram.results`) from the folder that `make check` leaves,
`build/signoff/galram`. Below the table, the time of each bench's runs splits the
median run into parsing and expansion, operating point and transient (the rusage lines
each whole-macro deck prints), and the 2-core estimate comes from the same run.

<!-- results: begin -->
<!-- written by `python3 -m galram.results`; do not edit -->

From .ci/run on a clean clone of 2b58339, 2026-12-27 (SIGNOFF PASS on all six configurations; make check 4,047 s on 8 cores). Limit and status are signoff's own (spec/table.md); the corner columns hold the figures it wrote for each row (spec/values.csv).

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | unit | status | netlist |
|---|---|---|---|---|---|---|---|---|---|
| `function_typical` | at most 0 | 0 |  |  |  |  | bits | met on the schematic | extracted array, rowdec, colio, sa and rtimer, schematic gndh |
| `function_corners` | at most 0 | 0 | 0 | 0 | 0 | 0 | bits | met on the schematic | extracted array, rowdec, colio, sa and rtimer, schematic gndh |
| `function_mismatch` | at most 0 | 0, 0, 0, 0, 0, 0, 0, 0 |  |  |  |  | bits | met on the schematic | extracted array, rowdec, colio, sa and rtimer, schematic gndh |
| `function_low_supply` | at most 0 |  | 0 |  |  |  | bits | met on the schematic (stretch) | extracted array, rowdec, colio, sa and rtimer, schematic gndh |
| `write_margin` | at least 100 | 517.4, 862.1 | 307.9, 632.7 | 629.8, 980.3 | 516.6, 838.6 | 206.9, 552 | mV | met on the schematic | schematic |
| `write_margin_no_assist` | no limit | 475.2, 819.8 | 271.6, 596.7 | 582.2, 930.9 | 474.6, 800.5 | 164.1, 511.1 | mV | measured on the schematic (stretch) | schematic |
| `read_snm` | at least 100 | 299.1, 428 | 239.3, 364.4 | 268.7, 401.6 | 172.9, 290.5 | 272.7, 403.6 | mV | met on the schematic | schematic |
| `access_time` | at most 8 | 2.562, 2.709 | 5.403, 5.641 | 1.907, 2.03 | 4.849, 5.139 | 4.501, 4.698 | ns | met on the schematic | extracted array, rowdec, colio, sa and rtimer, schematic gndh |
| `gndh_low` | at least 110 | 138.7, 148.4 | 139.2, 148.1 | 137.3, 144.8 | 134.9, 143.3 | 140.7, 150.6 | mV | met on the schematic | extracted array, rowdec, colio, sa and rtimer, schematic gndh |
| `gndh_high` | at most 190 | 168.3, 176.3 | 160.5, 169.6 | 174.2, 182.7 | 162.8, 171.7 | 161.7, 172.1 | mV | met on the schematic | extracted array, rowdec, colio, sa and rtimer, schematic gndh |
| `standby_current` | at most 8 |  |  | 6.178, 6.602 |  |  | uA | met on the schematic | extracted array, rowdec, colio, sa and rtimer, schematic gndh |
| `macro_current` | at most 300 | 204.7, 221.1 |  |  |  |  | uA | met on the schematic | extracted array, rowdec, colio, sa and rtimer, schematic gndh |
| `stability_active` | at least 45 | 51.56 | 51.4 | 51.89 | 50.37 | 54.09 | deg | met | extracted array, schematic gndh |
| `stability_standby` | at least 45 | 65.61 | 71.05 | 82.43 | 69.83 | 83.78 | deg | met | extracted array, schematic gndh |
| `model_agreement` | at most 15 | 1.583 | 9.377 | 0.4798 | 9.817 | 4.197 | % | met on the schematic | model |
| `logic_bench` | at most 0 | 0 |  |  |  |  |  | met | RTL |
| `logic_reset` | at most 0 | 0 |  |  |  |  |  | met | RTL |
| `flow_setup` | at least 0 | 0.0703 |  |  |  |  | ns | met | gates |
| `flow_hold` | at least 0 | 0.0594 |  |  |  |  | ns | met | gates |
| `flow_routing` | at most 0 | 0 |  |  |  |  |  | met | gates |
| `wake_function` | at most 0 | 0 | 0 | 0 |  |  | bits | met on the schematic | extracted array, rowdec, colio, sa and rtimer, schematic gndh |
| `wake_gndh_low` | at least 110 | 138.7 | 140.8 | 135.2 |  |  | mV | met on the schematic | extracted array, rowdec, colio, sa and rtimer, schematic gndh |
| `wake_gndh_high` | at most 190 | 173.9 | 169.1 | 180.5 |  |  | mV | met on the schematic | extracted array, rowdec, colio, sa and rtimer, schematic gndh |
| `wake_settled_function` | at most 0 | 0 | 0 | 0 |  |  | bits | met on the schematic | extracted array, rowdec, colio, sa and rtimer, schematic gndh |
| `wake_settled_gndh_low` | at least 110 | 142.5 | 143.5 | 141.8 |  |  | mV | met on the schematic | extracted array, rowdec, colio, sa and rtimer, schematic gndh |
| `wake_settled_gndh_high` | at most 190 | 172.7 | 168.9 | 179.2 |  |  | mV | met on the schematic | extracted array, rowdec, colio, sa and rtimer, schematic gndh |
| `skew_late_address` | at most 0 | 0 | 0 |  | 0 |  | bits | met on the schematic | extracted array, rowdec, colio, sa and rtimer, schematic gndh |
| `skew_late_wen` | at most 0 | 0 | 0 |  | 0 |  | bits | met on the schematic | extracted array, rowdec, colio, sa and rtimer, schematic gndh |
| `skew_early_precharge` | at most 0 | 0 | 0 |  | 0 |  | bits | met on the schematic | extracted array, rowdec, colio, sa and rtimer, schematic gndh |
| `sequencer_smoke` | at most 0 | 0 |  |  |  |  | cycles | met | extracted array |
| `wl_pulse_flip` | at least 0 | 0.2079, 0.2736 | 0.4915, 0.8919 | 0.09097, 0.1897 | 0.5405, 0.7852 | 0.1574, 0.4707 | ns | met on the schematic | extracted array, rowdec, colio, sa and rtimer, schematic gndh |
| `wl_pulse_split` | at least 90 | 1030, 1701 | 547, 1604 | 1301, 1680 | 1291, 1323 | 242.5, 1088 | mV | met on the schematic | extracted array, rowdec, colio, sa and rtimer, schematic gndh |
| `runs_gndh_low` | at least 110 | 143 | 143.3 | 141.7 | 139.1 | 145.2 | mV | met on the schematic | extracted array, rowdec, colio, sa and rtimer, schematic gndh |
| `runs_gndh_high` | at most 190 | 171.3 | 167.5 | 178 | 170 | 167.1 | mV | met on the schematic | extracted array, rowdec, colio, sa and rtimer, schematic gndh |
| `standby_gndh` | at least 110, at most 190 |  |  | 148.2, 156.7 |  |  | mV | met on the schematic | extracted array, rowdec, colio, sa and rtimer, schematic gndh |
| `flow_skew` | at least 0 | 0.1835 |  |  |  |  | ns | met | gates |
| `model_access` | at most 8 |  | 4.9 |  | 4.508 | 4.299 | ns | met on the schematic | model |

Time and memory of each bench's runs in that run (the three last columns from the median run's own rusage lines):

| bench | runs | median run, min | longest run, min | longest / median | run-minutes, summed | peak memory of a run, MB | parse and expand, s | operating point, s | transient, s |
|---|---|---|---|---|---|---|---|---|---|
| burst | 40 | 3.6 | 4.9 | 1.39 | 143.7 | 2181 | 13 | 7 | 190 |
| flow | 1 | 3.5 | 3.5 | 1.00 | 3.5 | not printed by 1 of 1 runs | not printed | not printed | not printed |
| logic | 1 | 0.0 | 0.0 | 1.00 | 0.0 | not printed by 1 of 1 runs | not printed | not printed | not printed |
| loop | 5 | 1.3 | 1.3 | 1.01 | 6.4 | not printed by 5 of 5 runs | not printed | not printed | not printed |
| model | 5 | 2.0 | 2.1 | 1.04 | 10.2 | not printed by 5 of 5 runs | not printed | not printed | not printed |
| pattern | 14 | 17.6 | 19.1 | 1.09 | 246.9 | 2181 | 19 | 7 | 1036 |
| seq_smoke | 1 | 0.9 | 0.9 | 1.00 | 0.9 | not printed by 1 of 1 runs | 8 | 0 | 47 |
| skew | 9 | 4.0 | 4.4 | 1.09 | 35.9 | 2181 | 15 | 7 | 217 |
| snm | 150 | 0.0 | 0.0 | 1.49 | 3.3 | not printed by 150 of 150 runs | not printed | not printed | not printed |
| standby | 8 | 1.0 | 1.1 | 1.08 | 8.1 | 2181 | 12 | 8 | 40 |
| wake | 3 | 4.9 | 5.0 | 1.02 | 14.5 | 2179 | 12 | 6 | 273 |
| wake_settled | 3 | 3.2 | 3.2 | 1.01 | 9.5 | 2181 | 14 | 9 | 169 |
| wm | 150 | 0.0 | 0.0 | 1.58 | 3.8 | not printed by 150 of 150 runs | not printed | not printed | not printed |

make check took 67.5 minutes on 8 cores for 527 run-minutes over 6 configurations, so the steps that ran alone took 1.6 minutes. A run is 1.10 times faster with 2 at once than with 8, so 2 cores would take about 1.6 + 527 / 2 / 1.10 = **241 minutes**.
<!-- results: end -->

## Layout

The array, the row decoder, the column periphery, the sense amplifiers and the timer
are drawn under the kit's ordinary logic rules by `layout/array.py`, `rowdec.py`,
`colio.py`, `sa.py` and `rtimer.py`, at the array's 5.24 x 1.45 um cell pitch, so that
the leaves abut with no wire between them. Each draws every device of its schematic as
one gate, so its extraction holds exactly the schematic's devices (a test checks it),
and each is signed off alone by `signoff/galram_<leaf>.toml`: DRC in Magic and
KLayout, LVS against its schematic, and one row on the leaf alone that bounds its share
of a budget. Neither DRC holds the kit's rules on the implants' enclosure of diffusion
and tap (nsd.5a, psd.5a), so `tests/test_implants.py` checks those on each leaf. The
array with its dummy row, replica column and edge rows is 94.93 x 26.90 um, or 9.98
um2 a bit. The GNDH generator and the assembled macro are not drawn yet
(`signoff/pending`). `docs/layout.md` shows each leaf with its pins and sets the
figures on the estimated wires beside the drawn ones.

<!-- leaves: begin -->
<!-- written by `python3 -m galram.results`; do not edit -->

From .ci/run on a clean clone of 2b58339, 2026-12-27 (SIGNOFF PASS on all six configurations; make check 4,047 s on 8 cores).

#### galram_array

`signoff run signoff/galram_array.toml` ended in PASS (report.json).

| check | status |
|---|---|
| lock | pass |
| drc | pass |
| lvs | pass |
| pex | pass |
| lef | n/a |
| spec | pass |
| rebuilt | n/a |
| goals | n/a |
| faults | pass |

| figure | value |
|---|---|
| galram_array.area_um2 | 2553.62 |
| galram_array.wiring_fF | 1117.63 |
| spec.array_leakage | 4.26738 |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current of the idle extracted array (dummy row, replica column and edge cells included), wordlines low, bitlines at vdd, gndh at 150 mV, from a settled transient | at most 4.5 | 4.2674 | uA | ff_hot, 3sigma of 8 samples | 3.7533 | 4.2674 | met |

#### galram_colio

`signoff run signoff/galram_colio.toml` ended in PASS (report.json).

| check | status |
|---|---|
| lock | pass |
| drc | pass |
| lvs | pass |
| pex | pass |
| lef | n/a |
| spec | pass |
| rebuilt | n/a |
| goals | n/a |
| faults | n/a |

| figure | value |
|---|---|
| galram_colio.area_um2 | 1155.34 |
| galram_colio.wiring_fF | 277.004 |
| spec.colio_precharge | 1.66041 |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pre_n falling at the pin (1 kOhm, 0.2 ns edges, wle low) to both lines of a written pair within 10 mV of vdda, on the array's extracted bitline load and the SA isolation; the precharge share of the 40 MHz cycle, the 12.5 ns low phase less t_seq (1.8 ns) and the enable-to-wordline fall (1.7 ns), 9.0 ns | at most 9 | 1.6604 | ns | ss_cold | 1.6604 | 1.6604 | met |

#### galram_rowdec

`signoff run signoff/galram_rowdec.toml` ended in PASS (report.json).

| check | status |
|---|---|
| lock | pass |
| drc | pass |
| lvs | pass |
| pex | pass |
| lef | n/a |
| spec | pass |
| rebuilt | n/a |
| goals | n/a |
| faults | n/a |

| figure | value |
|---|---|
| galram_rowdec.area_um2 | 942.288 |
| galram_rowdec.wiring_fF | 248.757 |
| spec.rowdec_delay | 1.63505 |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| wl_en at the pin (1 kOhm, 0.2 ns edge) to the selected wordline at vdd/2, address settled, every wordline on the array's extracted load; the access budget's address/enable/wordline term, 1.7 ns | at most 1.7 | 1.6351 | ns | ss_cold | 1.6351 | 1.6351 | met |

#### galram_rtimer

`signoff run signoff/galram_rtimer.toml` ended in PASS (report.json).

| check | status |
|---|---|
| lock | pass |
| drc | pass |
| lvs | pass |
| pex | pass |
| lef | n/a |
| spec | pass |
| rebuilt | n/a |
| goals | n/a |
| faults | pass |

| figure | value |
|---|---|
| galram_rtimer.area_um2 | 136.354 |
| galram_rtimer.wiring_fF | 22.2683 |
| spec.rtimer_delay | 0.765403 |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| rbl falling through vdd/2 to sae rising through vdd/2 in a read, rbl pulled down by k = 4 replica cells from its precharge, done loaded by the 17 wordline drivers, the column periphery's inverter and its wire, sae by the 16 sense amplifiers and their line (replica to sae budget) | at most 1.2 | 0.7654 | ns | ss_cold | 0.7654 | 0.7654 | met |

#### galram_sa

`signoff run signoff/galram_sa.toml` ended in PASS (report.json).

| check | status |
|---|---|
| lock | pass |
| drc | pass |
| lvs | pass |
| pex | pass |
| lef | n/a |
| spec | pass |
| rebuilt | n/a |
| goals | n/a |
| faults | n/a |

| figure | value |
|---|---|
| galram_sa.area_um2 | 1442.94 |
| galram_sa.wiring_fF | 272.166 |
| spec.sa_keeper | 447.08 |
| spec.sa_offset | 10.695 |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred offset of column 0 of the sense amplifiers, untrimmed, by bisection inside the deck; the deck searches all 16 columns at once and prints their rms beside it | at most 15 | 10.695 | mV | ss_cold, sigma of 30 samples | 10.663 | 10.695 | met |
| least margin of an idle output keeper over a read and two writes with sae low: each keeper node's lowest (or highest) level against the trip of the inverter that reads it, in all 16 columns, columns 0-7 holding q = 1 and 8-15 q = 0, each half writing bl low first in four columns and blb low first in the other four | at least 250 | 447.08 | mV | sf_cold sample 8 | 447.08 | 491.78 | met |
<!-- leaves: end -->

## Setting up and running

On a fresh machine with the tools below, from the project's root:

    make sim      # the whole macro's pattern at typical: what it wrote and read, and the errors
    make check    # the tests, then `signoff run` on each configuration in signoff/, then the pending list

`.ci/run` installs what these use (Debian and pip packages), builds everything from source
and runs `make check`. Other jobs: `make cosim` (the sequencer as a d_cosim library, built
by Verilator through ngspice's vlnggen), `make stim` (stimulus and initial states from
`tests/cases/*.ops`), `make tables` (gm/ID and delay tables into `build/tables/`),
`make test` (the Python tests), `make layout` (each leaf's GDS from `layout/<leaf>.py`
into `build/layout/`), `make layout-png` (`docs/array.png`, `docs/cell.png`, a plot of
each periphery leaf and the area table of `docs/layout.md`), `make logic` (the sequencer's self-checking
bench around the model and its reset test, in Icarus), `make pending`, `make results`
(the tables above and the datasheet's, from the last `make check`, with CHECK_SECONDS
and CROWDING from that run's host), `make plots` (the
datasheet's curves in `docs/`, from the last `make check` and `make sweeps`), `make crossings` (each block's shortest bench at the crossings of
supply, temperature and passives that the locked corners leave out, outside CI; results
in `docs/crossings.md`), `make margin` (the burst with the generator's wire loads x 1.5), `make rail` (the burst
at ff_hot and sf_cold on the array extracted with resistance, and gndh at the farthest
pull-down source, outside CI), `make flow`
(the sequencer through the stock OpenROAD flow), `make model CORNER=...` (the model
bench at one corner), `make sweeps` (write margin and leakage, model beside schematic,
into `docs/sweeps.md`), `make clean`.

The project needs **signoff**, the sign-off command installed on this machine (`signoff
help`), with ngspice 45, Verilator 5, Icarus Verilog 13, Magic, netgen and KLayout, Python 3.11 with
NumPy, pytest, gdstk, KLayout's module (for the implant test) and matplotlib (for `make plots`
and `make layout-png`), and
the SKY130 kit under `$PDK_ROOT/sky130A`. `signoff run` ends with one line: only **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list,
`signoff/pending`, which `make check` prints; while it holds a binding row, the macro is
not signed off.

## Where things are

| path | what |
|---|---|
| `spice/` | the six leaf blocks (`galram_array`, `galram_rowdec`, `galram_colio`, `galram_sa`, `galram_rtimer`, `galram_gndh`) and the top `galram.spice` |
| `rtl/` | the sequencer `galram_seq.sv` and its d_cosim wrapper |
| `model/` | the real-number SystemVerilog model (`galram_model.sv`, its equations in `model/README.md`) and the drivers that time one read and evaluate the sweeps |
| `tb/` | the sequencer's self-checking testbench around the model (`galram_seq_tb.sv`) and its reset test (`galram_seq_reset_tb.sv`), run by `make logic` |
| `benches/` | plain ngspice decks: `pattern`, `burst`, `wake`, `wake_settled`, `wm`, `snm`, `standby`, `loop`, `skew`, `seq_smoke`, `gndh_settle`, `gndh_powerup`; each drawn leaf's own: `array_leak`, `rowdec_delay`, `colio_precharge`, `sa_offset`, `sa_keeper`, `rtimer_delay`; `seq.inc` drives the macro from the sequencer |
| `galram/` | Python: sizing tables, SNM, write margin, the pattern checker, burst figures, stimulus, the README's and the datasheet's results, the datasheet's plots, the device count of a netlist, the rail's farthest source |
| `tests/` | tests of the Python measurements; `tests/cases/` the ops files the benches run; `tests/faults/` the planted faults, as patches |
| `signoff/` | `galram.limits.toml` (locked, the specification's corners and rows), `galram.toml` (blocks, benches, the project's own rows), `galram_<leaf>.toml` for each drawn leaf alone (DRC, LVS, its own row), `pending` |
| `layout/` | one gdstk script a drawn leaf (`array.py`, `rowdec.py`, `colio.py`, `sa.py`, `rtimer.py`; the others take the pitch from `array.py`) and `png.py` (their plots and the area table) |
| `crossings/` | the two crossing configurations, the wire-load margin configuration (`make margin`) and the script that scales the generator's wire loads |
| `flow/` | the sequencer through the stock OpenROAD flow on sky130hd (`make flow`) |
| `docs/` | `datasheet.md` (the macro as an integrator meets it, with its curves as PNGs), `failures.md` (design failures, causes, fixes), `crossings.md` (the blocks at the crossings of the ranges), `sweeps.md` (write margin and leakage, model beside schematic), `layout.md` (the drawn leaves, their pins and their own rows) |
| `doc/` | `design_review.rst` (the design review's table: every failing case, its fix, and what covers it) |
