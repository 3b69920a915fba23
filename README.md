# galram

galram is a 16-word x 16-bit single-port SRAM macro on SKY130 (nfet_01v8, pfet_01v8,
cap_mim_m3_1) for a microcontroller's always-on domain, working from 1.5 to 1.95 V and
-40 to 125 C. Its technique is dual-ground write assist: every cell's NMOS sources sit on
an elevated ground, GNDH, regulated at 150 mV above GND by an on-macro shunt regulator,
while the write drivers pull a bitline to true GND, so the low storage node is driven
below the cell ground and the cell keeps a strong pull-up for read stability. A
replica-bitline timer ends every access, latch-type sense amplifiers with PMOS isolation
read the bitlines, and a clocked SystemVerilog sequencer runs the cycle. The circuits are
hand-written ngspice subcircuits, one block a file in `spice/`.

The GNDH generator keeps gndh in its 110-190 mV window through both mode changes. Its
current sources all hang on the always-biased `ibias` line and the active ones are
switched at their drains, so the 60 uA pull-up is back within nanoseconds of `stby`
falling; a capacitive kick moves the shunt gate with each mode change; and a floor clamp
and a start-up boost bring gndh up from 0 V after reset within the sequencer's four wake
cycles.

```
 clk rst_n ce we addr[3:0] din[15:0] stby                       vref ibias stby
   |                                                               |
 [galram_seq] SystemVerilog; d_cosim (Verilator) in ngspice    [galram_gndh] 5T OTA -> NMOS shunt,
   | pre_n wl_en wen ren a[3:0] d[15:0] ready                      |  60/2 uA pull-up, 20 pF MIM
                                                                   |  + 21 pF MOS decoupling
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
samples, the mean + 3 sigma or mean - 3 sigma it judged, or the sigma). All figures come
from the schematic (no layout is drawn yet), except `model_agreement` and `model_access`,
which set the real-number model against a schematic reference. A pending
row's reason is its line in `signoff/pending`. `make results` writes the table
(`python3 -m galram.results`) from the folder that `make check` leaves,
`build/signoff/galram`.

<!-- results: begin -->
<!-- written by `python3 -m galram.results`; do not edit -->

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | status | from |
|---|---|---|---|---|---|---|---|---|
| `function_typical` | <= 0 bits | 0 |  |  |  |  | met | schematic; .ci/run on a clean clone of b4020ae, 2026-12-25 |
| `function_corners` | <= 0 bits | 0 | 0 | 0 | 0 | 0 | met | schematic; .ci/run on a clean clone of b4020ae, 2026-12-25 |
| `function_mismatch` | <= 0 bits, each of 8 samples | 0 |  |  |  |  | met | schematic; .ci/run on a clean clone of b4020ae, 2026-12-25 |
| `function_low_supply` (stretch) | <= 0 bits |  | 0 |  |  |  | met | schematic; .ci/run on a clean clone of b4020ae, 2026-12-25 |
| `write_margin` | >= 100 mV, 3sigma 30 samples | 517.4 | 307.7 | 630 | 516.6 | 206.9 | met | schematic; .ci/run on a clean clone of b4020ae, 2026-12-25 |
| `write_margin_no_assist` (stretch) | none (reported), 3sigma 30 samples | 475.4 to 819.6 | 271.6 to 596.7 | 582.1 to 931 | 476.5 to 796.8 | 164 to 511.2 | reported | schematic; .ci/run on a clean clone of b4020ae, 2026-12-25 |
| `read_snm` | >= 100 mV, 3sigma 30 samples | 299.1 | 239.3 | 268.7 | 172.9 | 272.7 | met | schematic; .ci/run on a clean clone of b4020ae, 2026-12-25 |
| `access_time` | <= 8 ns, 3sigma 8 samples | 2.932 | 6.545 | 2.165 | 5.912 | 4.917 | met | schematic; .ci/run on a clean clone of b4020ae, 2026-12-25 |
| `gndh_low` | >= 110 mV, 3sigma 8 samples | 137.6 | 138.5 | 136.3 | 131 | 140.2 | met | schematic; .ci/run on a clean clone of b4020ae, 2026-12-25 |
| `gndh_high` | <= 190 mV, 3sigma 8 samples | 178.5 | 170.9 | 183.1 | 173.8 | 171.3 | met | schematic; .ci/run on a clean clone of b4020ae, 2026-12-25 |
| `standby_current` | <= 8 uA, 3sigma 8 samples |  |  | 6.547 |  |  | met | schematic; .ci/run on a clean clone of b4020ae, 2026-12-25 |
| `macro_current` | <= 300 uA, 3sigma 8 samples | 218.8 |  |  |  |  | met | schematic; .ci/run on a clean clone of b4020ae, 2026-12-25 |
| `stability_active` | >= 45 deg | 53.56 | 52.91 | 53.37 | 51.05 | 55.77 | met | schematic; .ci/run on a clean clone of b4020ae, 2026-12-25 |
| `stability_standby` | >= 45 deg | 72.41 | 76.54 | 87.63 | 75.6 | 88.13 | met | schematic; .ci/run on a clean clone of b4020ae, 2026-12-25 |
| `model_agreement` | <= 15 % |  |  |  |  |  | pending | the real-number model (model/galram_model.sv) and its one-command bench are not built yet (R9) |
| `logic_bench` | <= 0 |  |  |  |  |  | pending | the self-checking bench of sequencer and model is not built yet |
| `logic_reset` | <= 0 |  |  |  |  |  | pending | the Icarus reset test of the sequencer is not built yet |
| `flow_setup` | >= 0 ns |  |  |  |  |  | pending | the stock OpenROAD flow script (flow/, sky130hd, ss_n40C_1v44 and ff_n40C_1v95, 5% derate) is not built yet (R7) |
| `flow_hold` | >= 0 ns |  |  |  |  |  | pending | the stock OpenROAD flow script is not built yet |
| `flow_routing` | <= 0 |  |  |  |  |  | pending | the stock OpenROAD flow script is not built yet |
| `skew_late_address` (project row) | <= 0 bits | 0 |  |  |  |  | met | schematic; .ci/run on a clean clone of b4020ae, 2026-12-25 |
| `skew_early_precharge` (project row) | <= 0 bits | 0 |  |  |  |  | met | schematic; .ci/run on a clean clone of b4020ae, 2026-12-25 |
| `sequencer_smoke` (project row) | <= 0 cycles | 0 |  |  |  |  | met | schematic; .ci/run on a clean clone of b4020ae, 2026-12-25 |

Time spent on each bench in that run (8 cores; a run's time is from the creation of its log, when it gets its core, to the log's last line):

| bench | runs | run-minutes, summed | longest run, minutes |
|---|---|---|---|
| burst | 40 | 258.4 | 24.7 |
| loop | 5 | 3.1 | 0.7 |
| pattern | 14 | 240.0 | 18.9 |
| seq_smoke | 1 | 0.5 | 0.5 |
| skew | 2 | 6.2 | 3.2 |
| snm | 150 | 2.1 | 0.0 |
| standby | 8 | 28.4 | 5.3 |
| wm | 150 | 2.5 | 0.0 |
<!-- results: end -->

## Setting up and running

On a fresh machine with the tools below, from the project's root:

    make sim      # the whole macro's pattern at typical: what it wrote and read, and the errors
    make check    # the tests, then `signoff run` on each configuration in signoff/, then the pending list

`.ci/run` installs what these use (Debian and pip packages), builds everything from source
and runs `make check`. Other jobs: `make cosim` (the sequencer as a d_cosim library, built
by Verilator through ngspice's vlnggen), `make stim` (stimulus and initial states from
`tests/cases/*.ops`), `make tables` (gm/ID and delay tables into `build/tables/`),
`make test` (the Python tests), `make logic` (the sequencer's self-checking
bench around the model and its reset test, in Icarus), `make pending`, `make results`
(the table above, from the last `make check`), `make crossings` (each block's shortest bench at the crossings of
supply, temperature and passives that the locked corners leave out, outside CI; results
in `docs/crossings.md`), `make margin` (the burst with the wire loads x 1.5), `make flow`
(the sequencer through the stock OpenROAD flow), `make model CORNER=...` (the model
bench at one corner), `make sweeps` (write margin and leakage, model beside schematic,
into `docs/sweeps.md`), `make clean`.

The project needs **signoff**, the sign-off command installed on this machine (`signoff
help`), with ngspice 45, Verilator 5, Icarus Verilog 13, Python 3.11 with NumPy and pytest, and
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
| `benches/` | plain ngspice decks: `pattern`, `burst`, `wake`, `wake_settled`, `wm`, `snm`, `sa_offset`, `standby`, `loop`, `skew`, `seq_smoke`, `gndh_settle`; `seq.inc` drives the macro from the sequencer |
| `galram/` | Python: sizing tables, SNM, write margin, the pattern checker, burst figures, stimulus, the README's results |
| `tests/` | tests of the Python measurements; `tests/cases/` the ops files the benches run; `tests/faults/` the planted faults, as patches |
| `signoff/` | `galram.limits.toml` (locked, the specification's corners and rows), `galram.toml` (blocks, benches, the project's own rows), `pending` |
| `crossings/` | the two crossing configurations, the wire-load margin configuration (`make margin`) and the script that scales the wire loads |
| `flow/` | the sequencer through the stock OpenROAD flow on sky130hd (`make flow`) |
| `docs/` | `failures.md` (design failures, causes, fixes), `crossings.md` (the blocks at the crossings of the ranges) |
| `doc/` | `design_review.rst` (the design review's table: every failing case, its fix, and what covers it) |
