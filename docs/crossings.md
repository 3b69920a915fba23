# Crossings

The five locked corners tie each process to one supply, one temperature and one
end of the MIM capacitance. Before the corners count as closed, each block's
shortest bench also runs once at the crossings that the specification's ranges
allow but no locked corner covers: slow and cold at the high supply, fast and
hot at the low supply, the two skewed processes the other way round, and the
passives against the transistors.

## Corners

`crossings/galram_crossings.toml` includes the project's configuration
(`signoff/galram.toml`, and through it the locked limits) and adds four
corners. Only `signoff sim` with `--corner` is run on it, so each bench's rows
are judged at these corners alone; `make check` never reads it.

| corner | process | vdd (V) | temp (C) | res, cap | why that end of the passives |
|---|---|---|---|---|---|
| `ss_hv_cold` | ss | 1.95 | -40 | low | slow devices with the least MIM on gndh (ss_cold has the most) |
| `ff_lv_hot` | ff | 1.5 | 125 | high | fast devices with the most MIM, the generator's slowest output node (ff_hot has the least) |
| `fs_lv_cold` | fs | 1.5 | -40 | low | fast nfets and slow pfets with the least MIM (fs_hot has the most) |
| `sf_hv_hot` | sf | 1.95 | 125 | high | slow nfets and fast pfets with the most MIM (sf_cold has the least) |

The kit moves resistors and capacitors together, and galram has no kit resistor,
so the res and cap ends move the 20 pF MIM capacitor on gndh alone. The wire
loads estimated in the schematics are fixed capacitors and stay where they are.
`t_seq` is 1.8 ns at every crossing, the flow's slow bound, so access times at
the 1.95 V crossings read long.

## Running it

    make crossings-small    # loop, wm, snm, sa_offset
    make crossings          # those, then burst and seq_smoke (builds cosim and stim first)

Each bench runs as `signoff sim crossings/galram_crossings.toml BENCH --corner
ss_hv_cold,ff_lv_hot,fs_lv_cold,sf_hv_hot -j 2 --out build/crossings/BENCH`.
`wm`, `snm` and `sa_offset` keep their rows' 30 mismatch samples; `loop` has
none; `burst` and `seq_smoke` run one nominal run a corner (`--samples 0`),
which prints every figure of the bench with no row to judge its statistic.

## Results

`make crossings-small`, run on 2026-12-26 on the schematic, two runs at a time.
A margin row gives mean - 3 sigma (wm, snm), `sa_offset` the sigma of column 0,
over 30 samples.

| bench | row | limit | ss_hv_cold | ff_lv_hot | fs_lv_cold | sf_hv_hot |
|---|---|---|---|---|---|---|
| loop | `stability_active` (deg) | >= 45 | 49.8 | 55.5 | 50.5 | 54.2 |
| loop | `stability_standby` (deg) | >= 45 | 75.3 | 85.4 | 75.4 | 71.7 |
| loop | active output impedance, largest up to crossover (kOhm) | <= 1.5 (budget) | 0.82 | 1.06 | 0.83 | 1.09 |
| loop | active crossover (MHz) | >= 5 (budget) | 9.9 | 6.0 | 9.7 | 5.9 |
| wm | `write_margin` (mV) | >= 100 | 553.6 | 393.9 | 214.0 | 743.3 |
| wm | `write_margin_no_assist` (mV) | reported | 512.2 | 352.8 | 177.4 | 701.8 |
| snm | `read_snm` (mV) | >= 100 | 374.1 | 203.7 | 282.3 | 235.1 |
| sa_offset | `sa_offset` (mV) | <= 15 | 10.64 | 10.13 | 10.81 | 9.90 |

Every row is met at every crossing. With the loop broken at the OTA's input
instead, the active phase margin is 48.9-54.4 deg. gndh sits at 150.8-151.1 mV
active and 151.4-152.3 mV in standby at the loop's operating point. The lowest
write margin is at fs_lv_cold, close to the locked fs_hot (206.9 mV in the
README's CI run of b4020ae), and the lowest SNM at ff_lv_hot. The
sense amplifier's offset barely moves (9.9-10.8 mV, against 10.6 mV at ss_cold
and 10.5 mV at fs_hot). At fs_lv_cold, 52-60 of the 128 decisions of each run
had latch nodes still within vdd/2 of each other 1.5 ns after sae's edge
(`unresolved`), as at ss_cold and sf_cold: near balance the latch regenerates
slowly at -40 C and 1.5 V.

Not run yet: the whole-macro `burst` (decoder, column, timer and array with the
generator) and `seq_smoke` at the crossings, which `make crossings` runs.
