# Array layout

The bitcell array is drawn by `layout/array.py` with gdstk, under the kit's ordinary
logic rules (no SRAM core rules or markers). `make layout` writes
`build/layout/galram_array.gds`, one flat top cell `galram_array`, and
`signoff/galram_array.toml` checks it: Magic and KLayout DRC, netgen LVS against
`spice/galram_array.spice`, and the array's leakage on the extraction.

![array](array.png)

## The cell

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

## The array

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

## Ports

Every port is labelled on metal in the top cell, on the array's edge.

| port | layer | edge |
|---|---|---|
| wl0-wl15, rwl | met1 | left |
| bl0-bl15, blb0-blb15, rbl | met2 | bottom |
| vdd, vss | met2 (left straps) | bottom |
| gndh | met3 (left strap) | bottom |

## Results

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

## GNDH drop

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

## What LVS sees

LVS cannot see bl and blb swapped within one column: the cell is symmetric, so the
swap is the same circuit as naming q and qb the other way round. The planted layout
fault (`tests/faults/replica_count_layout.patch`) moves the replica column's split
between rwl and vss down one row instead, which LVS reports as one gate missing on
rwl. The dummy and replica cells are interchangeable in the match, so their inner nets
keep Magic's names (`net_...`), while every storage cell keeps `xrR_xcC_q` and
`xrR_xcC_qb`.
