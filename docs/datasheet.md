# galram datasheet

galram is a 16-word by 16-bit single-port SRAM for the always-on domain of a
microcontroller on SKY130, working from 1.5 to 1.95 V and -40 to 125 C. It holds a few
words of state that must survive while the rest of the chip sleeps, and it writes every
bit down to 1.5 V at the slow, cold corner. We get there with dual-ground write assist.
The cells' sources sit on `gndh`, a rail regulated 150 mV above `vss` by the macro's own
generator, while the write drivers pull a bitline to true `vss`, so the low node of a
written cell is driven below its own ground. The host sees a clocked sequencer
(`rtl/galram_seq.sv`, synthesised on sky130_fd_sc_hd) in front of the analog macro
(`spice/galram.spice`). A read returns its word on `q` in the same cycle, and `q` holds
it until the next read.

## Pins

The host drives the sequencer, and the sequencer drives the macro. `stby` goes to both.

| sequencer pin | direction | function |
|---|---|---|
| `clk` | in | cycle clock, 40 MHz, 50 % duty |
| `rst_n` | in | asynchronous reset, active low |
| `ce` | in | access in this cycle (ignored while `ready` is low or `stby` is high) |
| `we` | in | 1 for a write, 0 for a read |
| `addr[3:0]` | in | word address |
| `din[15:0]` | in | write data |
| `stby` | in | standby, also wired to the macro's `stby` |
| `ready` | out | accesses are accepted |
| `pre_n`, `wl_en`, `wen`, `ren`, `a[3:0]`, `d[15:0]` | out | to the macro pins of the same names (`a0`..`a3`, `d0`..`d15`) |

| macro pin | direction | function |
|---|---|---|
| `pre_n` | in | bitline precharge off while high |
| `wl_en` | in | wordline enable, high in the first half of an access cycle |
| `wen`, `ren` | in | write and read enables, levels held for the cycle |
| `a0`..`a3`, `d0`..`d15` | in | address and write data |
| `q0`..`q15` | out | read data, latched; each bench loads it with a `sky130_fd_sc_hd__buf_1` input and 20 fF |
| `stby` | in | generator in standby: `gndh` pull-up 2 uA instead of 60 uA |
| `vref` | in | `gndh` reference |
| `ibias` | in | bias, 0.2 uA drawn out of the pin |
| `vdd` | supply | periphery (decoder, column logic, sense amplifiers, timer) |
| `vdda` | supply | array, bitline precharge and `gndh` generator |
| `vss` | ground | true ground and substrate |

The host launches `ce`, `we`, `addr` and `din` from the same `clk` and may take up to
0.4 of the period (10 ns) to settle them after the edge, which is how the sequencer is
constrained in the stock flow. `gndh` is an inner net and has no pin.

## A write and a read

![write then read at tt](timing.png)

The figure shows a write of `a5c3` to word 15 and the read of it in the next cycle, on
bit 0. On the rising edge with `ce` high, the sequencer registers the request, and
`t_seq` later it drives `a`, `d` and `wen` (or `ren`) and raises `pre_n` and `wl_en`.
The decoder lets the address settle before it opens the wordline. On a write the
drivers hold one bitline of each pair at `vss` (`blb0` here), and the cell flips within
the wordline pulse. A replica column of four cells on a dummy wordline discharges its
own bitline and raises `done`, which closes the wordline and releases the drivers.
The written bitline then floats near `vss` until the falling clock edge, when `wl_en`
and `pre_n` fall and the precharge restores every bitline for the next cycle. A read
runs the same way with `ren`. The bitline on the side of the stored 0 falls, `done`
raises `sae`, and the sense amplifiers latch `q` (the `access_time` row gives the time
from the clock edge). A write never moves `q`.

Every access takes one cycle. Writes and reads can follow each other in any order, to
the same word or another one.

## Operating range

| quantity | range |
|---|---|
| `vdd`, `vdda` | 1.5 to 1.95 V |
| temperature | -40 to 125 C |
| clock | 40 MHz, 50 % duty; accesses and the wake from standby are simulated at 40 MHz only (the burst, pattern, skew and model benches run the reset and the wake count after it at 5 ns a cycle, with `gndh` already settled) |
| `vref` | 150 mV from a low-impedance source |
| `ibias` | 0.2 uA out of the pin |

The sign-off runs at these five corners. A row held at fewer corners names its own in
the results below.

| corner | process | supply (V) | temperature (C) | sequencer `t_seq` (ns) |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | 0.8 |
| ss_cold | ss | 1.5 | -40 | 1.8 |
| ff_hot | ff | 1.95 | 125 | 0.5 |
| sf_cold | sf | 1.5 | -40 | 1.8 |
| fs_hot | fs | 1.5 | 125 | 1.8 |

The pattern also passes at 1.35 V, slow, 0 C (`function_low_supply`), which is outside
the range and is not guaranteed.

## Standby and wake

While `stby` is high the sequencer ignores `ce`, keeps the precharge on and the
wordlines off, and the generator runs on its 2 uA pull-up with a matching small OTA
tail. The array keeps its contents, and `gndh` stays in its window
(`standby_gndh`). The current of the array and the generator together is the
`standby_current` row, at ff_hot, where leakage is largest.

When `stby` falls the generator's active bias is back within nanoseconds, and the
sequencer holds `ready` low for four rising edges (`WAKE_CYCLES`) while `gndh`
settles. The first access can be in the cycle after `ready` rises. The host may keep
`ce` high through the wake, since the sequencer drops requests until `ready`, but a
request made before then is lost. After reset `ready` follows the same four-cycle
count. With `vdd` and `ibias` already up, `gndh` charges from 0 V on a start-up boost
in that time (`wake_*` rows); at power-up the wait below applies.

![gndh through the exit from a settled standby](gndh_wake.png)

At power-up the generator needs several microseconds before `gndh` is right, far
longer than the wake count. With `stby` low and `vdd` and the `ibias` source rising
from 0 V over 1 us, `gndh` enters its window 4.5 to 8.3 us after the ramp and settles
within 5 mV of 150 mV after 5.5 to 8.5 us, the longest at sf_cold (`gndh_powerup`,
schematic, `signoff sim` at the five corners). It overshoots to 273-415 mV on the way,
while no data is held. The host must therefore hold `stby` low while the supply ramps
and keep `rst_n` low for at least 10 us after `vdd` and `ibias` are up. Powered up
with `stby` high, the generator starts on its small standby tail, and `gndh` is still
far outside its window 10 us after the ramp, so that sequence fails this rule.

## Curves

The read butterfly of the cell at the corner of the smallest read SNM, with the cell's
sources at 190 mV, the top of the `gndh` window, where a read disturbs the cell most.
The grey curves are the other mismatch samples.

![read butterfly](butterfly.png)

Write margin (the highest bitline voltage that still flips the cell) of the real-number
model beside one cell on transistors without mismatch, against supply and against
`gndh`. A higher `gndh` gives more margin, because the low node is driven further below
the cell's ground. The `write_margin` row holds the mean minus three sigma over
mismatch, at 110 mV: its least is 206.9 mV at fs_hot, where the cell is hardest to
write, against 164.1 mV there with the cell's sources on true GND
(`write_margin_no_assist`), so the assist buys about 43 mV at the worst corner.

![write margin against supply and gndh](write_margin.png)

`gndh` through the burst of alternating writes and reads at tt. Each write draws charge
out of the rail and each read pushes charge into it, and the shunt brings the rail back
towards 150 mV between accesses.

![gndh through the burst](gndh_burst.png)

Read access from the clock edge to the last `q` bit, at every corner. The circles are
the mismatch samples, the bars their mean minus and plus three sigma, and the crosses
the model's own access at the 1.5 V corners.

![access time by corner](access_time.png)

Leakage of the idle array against temperature, model beside transistors.

![leakage against temperature](leakage.png)

## Layout

The array (16 x 16 cells with a dummy row, a replica column and edge cells, on shared
`gndh` rails) is drawn by `layout/array.py` under ordinary logic rules. It measures
94.93 x 26.90 um (2,554 um2, or 9.98 um2 a bit) around a 5.24 x 1.45 um cell, and
`docs/layout.md` sets it beside the kit's OpenRAM macros. The row decoder (942 um2),
the column periphery (1,155 um2), the sense amplifiers (1,443 um2) and the timer
(136 um2) are drawn at the array's pitch beside and under it. Every whole-macro row is
simulated on these extractions (capacitance only) with the GNDH generator's
schematic, and the table below names the netlist of each row.

![array](array.png) ![cell](cell.png)

## Results

Every row of the sign-off, with its worst figure and the corner and statistic it was
found at. The figures over mismatch are the mean minus three sigma for a floor and the
mean plus three sigma for a ceiling.

The whole-macro figures come from ngspice's trapezoidal rule at a 0.5 ns step cap.
Against a reference run at a 0.1 ns cap and tighter tolerances (mismatch sample 0 of
the burst on the drawn leaves, decks run by hand at ss_cold, sf_cold, tt and ff_hot),
they read the access 0.04-0.17 ns long, the flip margin 0.04-0.11 ns short and the
current 0.0-5.3 uA high, all on the safe side; gndh's high lies within 0.2 mV of the
reference, gndh's low reads 1.7 mV high at ss_cold and 0.9 mV high at sf_cold, and the
split at `sae` lies within 25 mV (doc/design_review.rst, R31).

<!-- datasheet: begin -->
<!-- written by `python3 -m galram.results`; do not edit -->

From .ci/run on a clean clone of 2b58339, 2026-12-27 (SIGNOFF PASS on all six configurations; make check 4,047 s on 8 cores). Figure, place, limit and status are signoff's own (spec/table.md), the source is the netlist of the row's runs (spec/values.csv, and each run's cells.spice for the array).

| row | figure | unit | where | limit | source | status |
|---|---|---|---|---|---|---|
| `function_typical` | 0 | bits | tt | at most 0 | extracted array, rowdec, colio, sa and rtimer, schematic gndh | met on the schematic |
| `function_corners` | 0 | bits | tt | at most 0 | extracted array, rowdec, colio, sa and rtimer, schematic gndh | met on the schematic |
| `function_mismatch` | 0 | bits | tt sample 1 | at most 0 | extracted array, rowdec, colio, sa and rtimer, schematic gndh | met on the schematic |
| `function_low_supply` | 0 | bits | ss_cold temp=0 vdd=1.35 | at most 0 | extracted array, rowdec, colio, sa and rtimer, schematic gndh | met on the schematic (stretch) |
| `write_margin` | 206.89 | mV | fs_hot, 3sigma of 30 samples | at least 100 | schematic | met on the schematic |
| `write_margin_no_assist` | 164.09 | mV | fs_hot, the least over the corners (3sigma of 30 samples) | no limit | schematic | measured on the schematic (stretch) |
| `read_snm` | 172.93 | mV | sf_cold, 3sigma of 30 samples | at least 100 | schematic | met on the schematic |
| `access_time` | 5.6414 | ns | ss_cold, 3sigma of 8 samples | at most 8 | extracted array, rowdec, colio, sa and rtimer, schematic gndh | met on the schematic |
| `gndh_low` | 134.95 | mV | sf_cold, 3sigma of 8 samples | at least 110 | extracted array, rowdec, colio, sa and rtimer, schematic gndh | met on the schematic |
| `gndh_high` | 182.71 | mV | ff_hot, 3sigma of 8 samples | at most 190 | extracted array, rowdec, colio, sa and rtimer, schematic gndh | met on the schematic |
| `standby_current` | 6.6021 | uA | ff_hot, 3sigma of 8 samples | at most 8 | extracted array, rowdec, colio, sa and rtimer, schematic gndh | met on the schematic |
| `macro_current` | 221.11 | uA | tt, 3sigma of 8 samples | at most 300 | extracted array, rowdec, colio, sa and rtimer, schematic gndh | met on the schematic |
| `stability_active` | 50.372 | deg | sf_cold | at least 45 | extracted array, schematic gndh | met |
| `stability_standby` | 65.615 | deg | tt | at least 45 | extracted array, schematic gndh | met |
| `model_agreement` | 9.8174 | % | sf_cold | at most 15 | model | met on the schematic |
| `logic_bench` | 0 |  | tt | at most 0 | RTL | met |
| `logic_reset` | 0 |  | tt | at most 0 | RTL | met |
| `flow_setup` | 0.0703 | ns | tt | at least 0 | gates | met |
| `flow_hold` | 0.0594 | ns | tt | at least 0 | gates | met |
| `flow_routing` | 0 |  | tt | at most 0 | gates | met |
| `wake_function` | 0 | bits | tt | at most 0 | extracted array, rowdec, colio, sa and rtimer, schematic gndh | met on the schematic |
| `wake_gndh_low` | 135.19 | mV | ff_hot | at least 110 | extracted array, rowdec, colio, sa and rtimer, schematic gndh | met on the schematic |
| `wake_gndh_high` | 180.46 | mV | ff_hot | at most 190 | extracted array, rowdec, colio, sa and rtimer, schematic gndh | met on the schematic |
| `wake_settled_function` | 0 | bits | tt | at most 0 | extracted array, rowdec, colio, sa and rtimer, schematic gndh | met on the schematic |
| `wake_settled_gndh_low` | 141.83 | mV | ff_hot | at least 110 | extracted array, rowdec, colio, sa and rtimer, schematic gndh | met on the schematic |
| `wake_settled_gndh_high` | 179.21 | mV | ff_hot | at most 190 | extracted array, rowdec, colio, sa and rtimer, schematic gndh | met on the schematic |
| `skew_late_address` | 0 | bits | tt t_late_ad=4e-10 | at most 0 | extracted array, rowdec, colio, sa and rtimer, schematic gndh | met on the schematic |
| `skew_late_wen` | 0 | bits | tt t_late_wen=4e-10 | at most 0 | extracted array, rowdec, colio, sa and rtimer, schematic gndh | met on the schematic |
| `skew_early_precharge` | 0 | bits | tt t_late_en=1e-09 | at most 0 | extracted array, rowdec, colio, sa and rtimer, schematic gndh | met on the schematic |
| `sequencer_smoke` | 0 | cycles | tt | at most 0 | extracted array | met |
| `wl_pulse_flip` | 0.090966 | ns | ff_hot, 3sigma of 8 samples | at least 0 | extracted array, rowdec, colio, sa and rtimer, schematic gndh | met on the schematic |
| `wl_pulse_split` | 242.53 | mV | fs_hot, 3sigma of 8 samples | at least 90 | extracted array, rowdec, colio, sa and rtimer, schematic gndh | met on the schematic |
| `runs_gndh_low` | 139.13 | mV | sf_cold | at least 110 | extracted array, rowdec, colio, sa and rtimer, schematic gndh | met on the schematic |
| `runs_gndh_high` | 178.01 | mV | ff_hot | at most 190 | extracted array, rowdec, colio, sa and rtimer, schematic gndh | met on the schematic |
| `standby_gndh` | 156.72 | mV | ff_hot, 3sigma of 8 samples | at least 110, at most 190 | extracted array, rowdec, colio, sa and rtimer, schematic gndh | met on the schematic |
| `flow_skew` | 0.1835 | ns | tt | at least 0 | gates | met |
| `model_access` | 4.9 | ns | ss_cold | at most 8 | model | met on the schematic |
<!-- datasheet: end -->
