# Crossings

The five locked corners tie each process to one supply, one temperature and one
end of the MIM capacitance. Before the corners count as closed, each block's
shortest bench also runs once at the crossings that the specification's ranges
allow but no locked corner covers: slow and cold at the high supply, fast and
hot at the low supply, and the two skewed processes the other way round. At
each crossing the MIM and the wire capacitance go to the far end from the
transistors' own corner.

## Corners

Two configurations in `crossings/` include the project's configuration
(`signoff/galram.toml`, and through it the locked limits) and add two corners
each. Only `signoff sim` with `--corner` is run on them, so each bench's rows
are judged at these corners alone; `make check` never reads them.

| corner | process | vdd (V) | temp (C) | res, cap | wire loads | why that end |
|---|---|---|---|---|---|---|
| `ss_hv_cold` | ss | 1.95 | -40 | low | x 0.8 | slow devices with the least capacitance (ss_cold has the most) |
| `fs_lv_cold` | fs | 1.5 | -40 | low | x 0.8 | fast nfets and slow pfets with the least capacitance (fs_hot has the most) |
| `ff_lv_hot` | ff | 1.5 | 125 | high | x 1.2 | fast devices with the most capacitance (ff_hot has the least) |
| `sf_hv_hot` | sf | 1.95 | 125 | high | x 1.2 | slow nfets and fast pfets with the most capacitance (sf_cold has the least) |

The kit moves resistors and capacitors together, and galram has no kit
resistor, so the res and cap ends move the 20 pF MIM on gndh. The wire loads
estimated in the schematics are plain capacitors, so `crossings/wires.py`
writes copies of the leaves with every one of them scaled (x 0.8 into
`build/crossings/wires_low/`, x 1.2 into `build/crossings/wires_high/`), and
each configuration's `[[cell]]` entries point the leaves there. The results
below were run while the array was still a schematic with its own estimated
loads. The array and the periphery are now drawn, so they come from their
extractions at either end and only the generator's loads are scaled; the sense
amplifiers' offset row moved to `signoff/galram_sa.toml` with the drawn
amplifiers, so `make crossings` no longer runs it, and the figures of
`sa_offset` below are the schematic's. `t_seq` is 1.8
ns at every crossing, the flow's slow bound, so the access times at the 1.95 V
crossings read long.

## Running it

    make crossings-small    # loop, wm, snm
    make crossings          # those, then burst and seq_smoke (builds cosim and stim first)

Each bench runs as `signoff sim crossings/galram_crossings_END.toml BENCH
--corner A,B -j 2 --out build/crossings/BENCH-END`, once for each end. `wm`
and `snm` keep their rows' 30 mismatch samples; `loop` has none;
`burst` and `seq_smoke` run one nominal run a corner (`--samples 0`), which
prints every figure of the bench with no row to judge a statistic.

## Results

`make crossings` on 2026-12-26 (the project at f52ea01 with the bitline keepers,
schematic, two runs at a time). A margin row gives mean - 3 sigma (wm, snm),
`sa_offset` the sigma of column 0 over 30 samples, and the whole-macro figures
are single nominal runs.

| bench | figure | limit | ss_hv_cold | fs_lv_cold | ff_lv_hot | sf_hv_hot |
|---|---|---|---|---|---|---|
| loop | `stability_active` (deg) | >= 45 | 48.5 | 49.2 | 55.1 | 53.7 |
| loop | `stability_standby` (deg) | >= 45 | 61.7 | 61.7 | 74.6 | 55.9 |
| loop | active output impedance up to crossover (kOhm) | <= 1.5 (budget) | 0.80 | 0.80 | 1.15 | 1.20 |
| loop | active crossover (MHz) | >= 5 (budget) | 6.4 | 6.4 | 3.6 | 3.6 |
| wm | `write_margin` (mV) | >= 100 | 553.6 | 214.0 | 393.9 | 743.3 |
| wm | `write_margin_no_assist` (mV) | reported | 512.2 | 177.4 | 352.8 | 701.8 |
| snm | `read_snm` (mV) | >= 100 | 374.1 | 282.3 | 203.7 | 235.1 |
| sa_offset | `sa_offset` (mV) | <= 15 | 10.56 | 10.61 | 9.96 | 9.79 |
| burst | access (ns) | <= 8 | 3.66 | 4.93 | 4.42 | 3.68 |
| burst | gndh lowest (mV) | >= 110 | 144.0 | 145.8 | 146.1 | 143.4 |
| burst | gndh highest (mV) | <= 190 | 166.8 | 161.5 | 164.1 | 171.2 |
| burst | average current (uA) | <= 300 | 197.3 | 150.5 | 174.4 | 242.5 |
| burst | flip margin (ns) | >= 0 | 0.26 | 0.48 | 0.42 | 0.28 |
| burst | split at sae (mV) | >= 90 | 1689 | 1121 | 1151 | 1662 |
| seq_smoke | `sequencer_smoke` (cycles) | 0 | 0 | 0 | 0 | 0 |

Every row is met at every crossing, and no block needed a repair, so no
crossing became a row. The loop's crossover falls below the 5 MHz of the
budget at the two hot crossings with the most capacitance (3.6 MHz), as it does
at the locked tt (4.8 MHz), ff_hot (4.2 MHz) and fs_hot (3.7 MHz) in the CI runs of
e7cf2dc and ba8b238.
The output impedance stays under 1.5 kOhm up to the crossover and gndh within
143-172 mV through the burst, but the budget's crossover is missed and stays in
`signoff/pending`. gndh sits at 150.8-151.1
mV active and 151.1-151.8 mV in standby at the loop's operating point. The
lowest write margin is at fs_lv_cold, next to the locked fs_hot, and the lowest
SNM at ff_lv_hot. The sense amplifier's offset barely moves. At fs_lv_cold,
49-55 of the 128 decisions of each offset run had latch nodes still within
vdd/2 of each other 1.5 ns after sae's edge (`unresolved`), as at ss_cold and
sf_cold: near balance the latch regenerates slowly at -40 C and 1.5 V.

## Margin ahead of the extraction

The extracted bitlines will add read charge into gndh, which is largest at
ff_hot, where every read discharges the bitlines fully. `make margin` runs the
burst at ff_hot and sf_cold with every estimated wire load x 1.5
(`crossings/galram_margin.toml`).

`make margin` on 2026-12-26 (the project at f52ea01, schematic, one nominal run
a corner), beside the same burst with the wire loads as estimated (`signoff sim
signoff/galram.toml burst --corner ff_hot,sf_cold --samples 0` on the same
netlist):

| corner | wire loads | gndh lowest (mV) | gndh highest (mV) | access (ns) | average current (uA) |
|---|---|---|---|---|---|
| ff_hot | as estimated | 143.2 | 169.5 | 2.04 | 228.8 |
| ff_hot | x 1.5 | 142.0 | 173.9 | 2.25 | 239.0 |
| sf_cold | x 1.5 | 140.4 | 165.6 | 6.06 | 157.3 |

Half as much wire again raises the ff_hot peak by 4.4 mV. Read linearly, the
wire loads would have to reach about 2.5 times their estimate before the nominal
peak came to 183 mV, where the first CI runs had 7 mV left for mismatch. With x
1.5 wires the nominal peak keeps 16 mV below 190 mV at ff_hot, and the low side
keeps 30 mV above 110 mV at sf_cold.
