# Layout

Every leaf but the GNDH generator is drawn, each by a short gdstk script in
`layout/` and each signed off alone by `signoff/galram_<leaf>.toml`. The leaves
are drawn in one frame, the array's, at its pitch, so that they abut with no wire
between them: the decoder's wordlines meet the array's on its left edge, and the
bitlines run straight down through the column periphery into the sense
amplifiers. Every whole-macro bench runs on their extractions (capacitance only).
The top-level assembly (`layout/galram.py`, with DRC and LVS of the whole macro)
is not drawn yet; it stands in `signoff/pending`.

## The array

The bitcell array is drawn by `layout/array.py` with gdstk, under the kit's ordinary
logic rules (no SRAM core rules or markers). `make layout` writes
`build/layout/galram_array.gds`, one flat top cell `galram_array`, and
`signoff/galram_array.toml` checks it: Magic and KLayout DRC, netgen LVS against
`spice/galram_array.spice`, and the array's leakage on the extraction.

![array](array.png)

### The cell

The cell is 5.24 x 1.45 um. All gates run along the wordline, so the pass gates,
pull-downs and pull-ups share one orientation, and the two halves are mirror images
about the cell's vertical axis in diffusion, poly and contacts. Each half has one
n-diffusion column at the outside, 0.42 um wide at the pass gate and 0.84 um at the
pull-down, and one 0.42 um p-diffusion column for the pull-up in the n-well strip at the
middle. The bitline contacts sit on the bottom edge and the gndh and vdd contacts on
the top edge; rows are mirrored, so every edge and its contacts are shared by two rows.

![cell](cell.png)

q runs in li from the left drains to the right inverter's poly contact. qb reaches the
left inverter's gate over a short met1 jumper, the only part of the cell that is not
mirrored, because the two cross-couplings must cross somewhere. The extraction gives q
0.76 fF and qb 0.97 fF of wiring (xr15_xc3). The wordline poly is strapped by a met1
line and contacted in the middle of every cell.

| layer | use |
|---|---|
| li | storage nodes, contact pads, the vdd and gndh bars along the top edge |
| met1 | wordline (horizontal), vdd rail on every shared top edge, the qb jumper |
| met2 | bl and blb (vertical), gndh landing pads |
| met3 | gndh rail on every shared top edge, 1.23 um wide; gndh straps (vertical) |

### Rows, columns and edges

Row 0 lies next to the column periphery at the bottom and column 0 next to the row
decoder at the left. The dummy row is placed above row 15 and the replica column to
the right of column 15, at the far end of the wordlines.

- The dummy cell is the bitcell with each pass gate's bitline end strapped in li to
  its own storage node and no bitline via; its left gate is on vdd, so q sits at gndh
  and qb at vdd, as in the schematic. rwl enters on the left like a wordline.
- The replica cell has qb and the left gate on vdd (the jumper continues into the vdd
  rail), and its wordline is cut from the row's on both sides. A met2 line down the
  middle of the column takes rwl from the dummy row to rows 15 to 12 and vss from the
  bottom edge row to rows 11 to 0. The column's bl is rbl; its blb is tied to vdd in
  the top edge row.
- The edge rows hold the taps: in every column one n-well tap (vdd) under the n-well
  strip and substrate taps (vss) at both column boundaries, so no diffusion is farther
  than about 13 um from a tap of its kind. The left and right edge columns hold the
  vertical straps. The edge cells have no devices, so the schematic gained nothing.
- gndh: each pull-down source has two contacts of its own on the shared top edge and a
  third at the column boundary, which four cells share; the boundary's li riser carries
  two mcons, two via1s and two via2s up to the met3 rail. Vertical met3 straps tie the
  rails together at both sides and at every fourth column boundary.
- vdd is on met1 rails along the shared top edges and on the top edge row's rail, vss
  on met1 in both edge rows; met2 straps at both sides tie each set together.

### Ports

Every port is labelled on metal in the top cell, on the array's edge.

| port | layer | edge |
|---|---|---|
| wl0-wl15, rwl | met1 | left |
| bl0-bl15, blb0-blb15, rbl | met2 | bottom |
| vdd, vss | met2 (left straps) | bottom |
| gndh | met3 (left strap) | bottom |

### Results

From `signoff run -j 2 signoff/galram_array.toml` (SIGNOFF PASS), on the extracted
array:

| figure | value |
|---|---|
| cell | 5.24 x 1.45 um, 7.60 um2 |
| array with dummy row, replica column and edges | 94.93 x 26.90 um, 2553.6 um2 |
| area per bit (256 bits) | 9.98 um2 |
| DRC (Magic full rules, KLayout) | no violation |
| LVS | 1728 devices and 53 ports match |
| leakage, ff_hot, idle (array_leak) | 3.91 uA nominal, 4.27 uA mean + 3 sigma of 8 samples (limit 4.5) |
| wiring capacitance | bitline 5.8 fF, wordline 26.6 fF, rwl 30.5 fF, gndh 260 fF |

The schematic had estimated 10 fF a bitline, 13 fF a wordline and 22 fF for rwl, so
the drawn wordlines are about twice as heavy as planned (most of it is the poly and its
met1 strap over the cell) and the bitlines about half.

Area against the kit's OpenRAM macros, from their LEF `SIZE` lines and the bits in
their names (`make layout-png` prints this table). The OpenRAM figures are whole
dual-port macros with their periphery, ours the array alone.

| layout | area (um2) | bits | area per bit (um2) |
|---|---|---|---|
| galram_array (array alone, with dummy row, replica column and edges) | 2553.6 | 256 | 9.98 |
| galram_cell | 7.60 | 1 | 7.60 |
| sky130_sram_1kbyte_1rw1r_32x256_8 (whole macro, LEF) | 190713 | 8192 | 23.28 |
| sky130_sram_1kbyte_1rw1r_8x1024_8 (whole macro, LEF) | 203273 | 8192 | 24.81 |
| sky130_sram_2kbyte_1rw1r_32x512_8 (whole macro, LEF) | 284538 | 16384 | 17.37 |
| sram_1rw1r_32_256_8_sky130 (whole macro, LEF) | 167999 | 8192 | 20.51 |

### GNDH drop

These are hand estimates from the kit's sheet and contact resistances (Magic's
extraction section), with 0.2 mA a cell at the start of a read (the pass gate's
saturated current at tt). The extraction is capacitance only, so no simulation
sees them.

- Along a row, the met3 rail (47 mOhm/sq, 1.23 um wide) is fed from straps at both
  ends of every span; the longest span is 26.8 um with five cells, 1.0 Ohm and 1 mA,
  so the drop is about 0.13 mV against the 3 mV budget.
- Down the straps (6.2 um of met3 in all, 24 um to the far row), a full-row read of
  3.2 mA lifts the far row about 0.6 mV above the port.
- Inside a cell, the source path is larger: the diffusion contacts are 185 Ohm each,
  and with the li and the via stack a reading pull-down sees about 100 Ohm to the
  rail, some 20 mV for the nanosecond of a read. It acts as source degeneration of the
  pull-down. An extraction with resistance (`parasitics = "rc"`) would show it in the
  benches.

### What LVS sees

LVS cannot see bl and blb swapped within one column: the cell is symmetric, so the
swap is the same circuit as naming q and qb the other way round. The planted layout
fault (`tests/faults/replica_count_layout.patch`) moves the replica column's split
between rwl and vss down one row instead, which LVS reports as one gate missing on
rwl. The dummy and replica cells are interchangeable in the match, so their inner nets
keep Magic's names (`net_...`), while every storage cell keeps `xrR_xcC_q` and
`xrR_xcC_qb`.

## The periphery

Each script takes the pitch, the layer numbers and its drawing helpers from
`layout/array.py`, so a re-sized cell redraws the periphery with it. Each draws
every device of its schematic as one gate, so the extracted netlists hold exactly
the schematic's devices (`tests/test_netcount.py` checks this for every drawn
leaf): array 1,728, decoder 268, column periphery 297, sense amplifiers 336,
timer 12. `make layout-png` draws each leaf with its pins.

| leaf | script | size (um) | area (um2) | place in the macro's frame |
|---|---|---|---|---|
| `galram_rowdec` | `layout/rowdec.py` | 19.25 x 48.95 | 942 | left of the array, x -22.25 to -3.0 |
| `galram_colio` | `layout/colio.py` | 94.70 x 12.20 | 1,155 | under the array, y -13.2 to -1.0 |
| `galram_sa` | `layout/sa.py` | 83.60 x 17.26 | 1,443 | under the column periphery, columns 0-15 |
| `galram_rtimer` | `layout/rtimer.py` | 7.90 x 17.26 | 136 | beside the sense amplifiers, under the replica column |

The sense amplifiers and the timer are drawn with their top edge at y = 0 of their
own frame; the top places both at the column periphery's bottom edge.

### Row decoder

One driver a row, gates along the row, and rows mirrored in pairs like the array's,
so vdd, vss and `done` contacts are shared by two rows and each wordline leaves on
met1 at exactly the array's wordline track. The predecode lines run up the rows on
met2. The input buffers, predecoders and the enable chain sit in four cell rows
below the array's bottom edge, beside the column periphery.

![rowdec](rowdec.png)

| pin | layer | edge |
|---|---|---|
| wl0-wl15, rwl | met1 | right (x = -3.0), on the array's wordline tracks |
| wle, done | met1 | right, below the array (wle on the column periphery's wle line) |
| a0-a3, wl_en | met3 | bottom |
| vdd, vss | met2 | bottom |

### Column periphery

One slice a column, 5.24 um wide, with the bl and blb halves mirrored so that the
precharge, the keepers and the write drivers load both lines alike. Neighbouring
slices share the vdda precharge source and the vss driver source on their common
edge. The precharge and keeper pfets sit in a vdda n-well, the logic's pfets in vdd
n-wells. The rbl precharge sits in the replica column's slot and the shared control
(the pchb and wgob tapers, the NOR2 and NAND4) to its right. pchb, wle and wgob run
along the slices on met1, and `done` runs from the timer's pin along the bottom to
the left edge for the decoder.

![colio](colio.png)

| pin | layer | edge |
|---|---|---|
| bl0-15, blb0-15, rbl | met2 | top and bottom, at the array's bitline x |
| d0-d15 | met3 | bottom, at each column's centre |
| done | met2 | bottom, x = 87.40 (the timer's pin); also met1 on the left edge |
| wle | met1 | left |
| wen, pre_n | met2 | bottom, right of the replica slot |
| vdda, vss | met2 | top to bottom, continuing the array's left straps |
| vdd | met2 | bottom |

The drawn bl carries 2.75 fF of wiring and blb 3.05 fF, about 1.5 % of a line's
load: the two keeper cross-couplings run beside different neighbours.

### Sense amplifiers and timer

One amplifier a column. The latch is the matched part, since its offset is
untrimmed, so the two halves of each slice (isolation pair, latch pair, buffers)
are drawn as mirror images with equal neighbours; only the gate crossing of the
latch breaks the symmetry. The stacks' inner nodes are bare 0.25 um diffusion
between their two gates. `sae` runs along the slices on met1 to the timer, which
sits under the replica column and takes rbl straight down from the column
periphery. The amplifiers use no met3, so the top can run each `d` line straight
down through them.

![sa](sa.png)

![rtimer](rtimer.png)

| leaf | pin | layer | edge |
|---|---|---|---|
| galram_sa | bl0-15, blb0-15 | met2 | top, at the array's bitline x |
| galram_sa | q0-q15 | met2 | bottom |
| galram_sa | sae | met1 | right (x = 83.84), met to the timer |
| galram_rtimer | rbl, done | met2 | top (x = 84.73, 87.40) |
| galram_rtimer | sae | met1 | left |
| galram_rtimer | ren | met2 | bottom |
| both | vdd, vss | met2 | bottom |

### Each leaf's own row

Each leaf's configuration runs Magic's and KLayout's DRC, LVS against its
schematic, its extraction and one row on the leaf alone, at the corner where the
row binds, bounding the leaf's share of a budget. Figures are from the extracted
layout.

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

## The macro on the drawn leaves

The schematics carried estimated wire loads; the drawn leaves carry their extracted
wiring, and the decoder was resized to meet its 1.7 ns share (doc/design_review.rst,
R37). The table sets the whole-macro rows of two clean-clone CI runs side by side:
43de503, on the extracted array with the periphery's schematics and estimated wires,
and f29d264, on the extracted array, decoder, column periphery, sense amplifiers and
timer. Each figure is the row's worst over mismatch at its corner (mean + 3 sigma for
a ceiling, mean - 3 sigma for a floor, 8 samples).

| row | corner | estimated wires (43de503) | drawn leaves (f29d264) | limit |
|---|---|---|---|---|
| `access_time` (ns) | ss_cold | 6.642 | 5.641 | at most 8 |
| `access_time` (ns) | sf_cold | 5.880 | 5.139 | at most 8 |
| `access_time` (ns) | tt | 2.996 | 2.709 | at most 8 |
| `gndh_low` (mV) | sf_cold | 135.5 | 134.9 | at least 110 |
| `gndh_low` (mV) | ss_cold | 135.7 | 139.2 | at least 110 |
| `gndh_high` (mV) | ff_hot | 174.8 | 182.7 | at most 190 |
| `gndh_high` (mV) | tt | 171.9 | 176.3 | at most 190 |
| `wl_pulse_flip` (ns) | ff_hot | 0.088 | 0.091 | at least 0 |
| `wl_pulse_flip` (ns) | fs_hot | 0.211 | 0.157 | at least 0 |
| `wl_pulse_split` (mV) | fs_hot | 304.7 | 242.5 | at least 90 |
| `macro_current` (uA) | tt | 196.3 | 221.1 | at most 300 |

The access is 0.3-1.0 ns shorter, because the resized decoder more than pays for the
drawn wires. The rest is the drawn wiring itself: the bitlines and the `sae` line are
heavier than estimated, so each read pushes more charge into gndh and its high at
ff_hot rose by 7.9 mV, leaving 7.3 mV to the window's top; the macro current rose by
25 uA. The split at `sae` at fs_hot fell by 62 mV and keeps 2.7 times its 90 mV
floor; which of the drawn loads moved it was not isolated.

### Rail resistance

No burst on the array extracted with resistance has run to its end yet, so the hand
estimates under "GNDH drop" stand alone. `make rail` (outside CI) runs the
burst at ff_hot and sf_cold on both extractions; on the one with resistance,
`galram/rail.py` finds the storage cell's pull-down source with the largest
resistance to the gndh pin and writes its voltage beside the pin's.
