# Write margin and leakage sweeps

The real-number model (`model/galram_model.sv`) gives the write margin as a plane in
supply and GNDH, and the array's leakage as a floor plus an Arrhenius term in
temperature. Its parameters come from the model bench's block decks at each corner. The
plane passes through one cell's margins at the corner's supply with GNDH at 110 and 190
mV and at a second supply 0.2 V away (`benches/model_cell.sp`). The leakage terms are
fitted to the idle array's leakage from -40 to 125 C in steps of 15 C
(`benches/model_leak.sp`). Here the model is set beside the transistors: one cell over a
grid of supply and GNDH (`benches/model_sweep.sp`, the wm bench's ramp), and the leakage
deck's own points, so the leakage columns show how well the fitted curve follows them.

Run on 2026-12-26 with `make sweeps`: the `sweeps` bench (`python3 -m galram.sweeps`)
once at each corner below, without mismatch, two corners at a time. The write margins
are ngspice on the cell's schematic and the leakage ngspice on the extracted array; a
model figure is Icarus on the real-number model with that corner's parameters.

## Summary

| corner | write margin, largest model - schematic (mV) | leakage, model / extracted | write-margin points without a figure |
|---|---|---|---|
| tt | +3.4 | 0.98 to 1.14 | 0 of 20 |
| fs_hot | +7.7 | 0.97 to 1.25 | 0 of 20 |
| ff_hot | +10.9 | 0.97 to 1.15 | 0 of 20 |

The plane passes exactly through its three points, so its error grows towards the far
corners of the grid. The leakage terms are fitted where the Arrhenius term rules (ten
times the coldest point and more), so the largest ratios come at the cold end, on the
smallest leakage.

## Corner tt (tt, 1.8 V, 27 C)

Write margin (mV), the highest bitline voltage that still flips the cell, at the corner's process and temperature:

| supply (V) | GNDH (mV) | schematic | model | model - schematic |
|---|---|---|---|---|
| 1.5 | 110 | 508.7 | 509.0 | +0.3 |
| 1.5 | 130 | 515.3 | 516.5 | +1.2 |
| 1.5 | 150 | 522.1 | 524.0 | +1.9 |
| 1.5 | 170 | 529.5 | 531.4 | +1.9 |
| 1.5 | 190 | 535.5 | 538.9 | +3.4 |
| 1.65 | 110 | 591.8 | 592.0 | +0.2 |
| 1.65 | 130 | 599.2 | 599.5 | +0.3 |
| 1.65 | 150 | 606.7 | 607.0 | +0.3 |
| 1.65 | 170 | 613.2 | 614.4 | +1.2 |
| 1.65 | 190 | 620.4 | 621.9 | +1.5 |
| 1.8 | 110 | 675.3 | 675.0 | -0.3 |
| 1.8 | 130 | 682.8 | 682.5 | -0.3 |
| 1.8 | 150 | 690.3 | 690.0 | -0.3 |
| 1.8 | 170 | 697.8 | 697.4 | -0.4 |
| 1.8 | 190 | 704.8 | 704.9 | +0.1 |
| 1.95 | 110 | 757.2 | 758.0 | +0.8 |
| 1.95 | 130 | 765.2 | 765.5 | +0.3 |
| 1.95 | 150 | 772.6 | 773.0 | +0.4 |
| 1.95 | 170 | 780.3 | 780.4 | +0.1 |
| 1.95 | 190 | 788.3 | 787.9 | -0.4 |

Array leakage (uA), idle, wordlines at 0 V, bitlines at 1.8 V, GNDH at 150 mV:

| temperature (C) | extracted | model | model / extracted |
|---|---|---|---|
| -40 | 0.0001176 | 0.0001176 | 1.00 |
| -25 | 0.0001393 | 0.0001471 | 1.06 |
| -10 | 0.000241 | 0.000274 | 1.14 |
| 5 | 0.00065 | 0.0007367 | 1.13 |
| 20 | 0.002049 | 0.002204 | 1.08 |
| 35 | 0.006166 | 0.006336 | 1.03 |
| 50 | 0.01692 | 0.01685 | 1.00 |
| 65 | 0.04217 | 0.04132 | 0.98 |
| 80 | 0.09618 | 0.09409 | 0.98 |
| 95 | 0.2029 | 0.2005 | 0.99 |
| 110 | 0.4001 | 0.4029 | 1.01 |
| 125 | 0.7438 | 0.7682 | 1.03 |

## Corner fs_hot (fs, 1.5 V, 125 C)

Write margin (mV), the highest bitline voltage that still flips the cell, at the corner's process and temperature:

| supply (V) | GNDH (mV) | schematic | model | model - schematic |
|---|---|---|---|---|
| 1.5 | 110 | 363.9 | 364.1 | +0.2 |
| 1.5 | 130 | 371.3 | 371.3 | +0.0 |
| 1.5 | 150 | 378.8 | 378.5 | -0.3 |
| 1.5 | 170 | 385.8 | 385.8 | +0.0 |
| 1.5 | 190 | 393.2 | 393.0 | -0.2 |
| 1.65 | 110 | 441.6 | 441.2 | -0.4 |
| 1.65 | 130 | 449.2 | 448.4 | -0.8 |
| 1.65 | 150 | 457.2 | 455.6 | -1.6 |
| 1.65 | 170 | 465.3 | 462.8 | -2.5 |
| 1.65 | 190 | 472.8 | 470.0 | -2.8 |
| 1.8 | 110 | 515.9 | 518.2 | +2.3 |
| 1.8 | 130 | 524.1 | 525.4 | +1.3 |
| 1.8 | 150 | 533.2 | 532.6 | -0.6 |
| 1.8 | 170 | 541.2 | 539.8 | -1.4 |
| 1.8 | 190 | 550.0 | 547.0 | -3.0 |
| 1.95 | 110 | 587.5 | 595.2 | +7.7 |
| 1.95 | 130 | 597.2 | 602.5 | +5.3 |
| 1.95 | 150 | 605.8 | 609.7 | +3.9 |
| 1.95 | 170 | 614.6 | 616.9 | +2.3 |
| 1.95 | 190 | 623.7 | 624.1 | +0.4 |

Array leakage (uA), idle, wordlines at 0 V, bitlines at 1.5 V, GNDH at 150 mV:

| temperature (C) | extracted | model | model / extracted |
|---|---|---|---|
| -40 | 0.0004655 | 0.0005802 | 1.25 |
| -25 | 0.001906 | 0.002152 | 1.13 |
| -10 | 0.006541 | 0.006874 | 1.05 |
| 5 | 0.01929 | 0.01937 | 1.00 |
| 20 | 0.05015 | 0.0491 | 0.98 |
| 35 | 0.1172 | 0.1137 | 0.97 |
| 50 | 0.2509 | 0.2435 | 0.97 |
| 65 | 0.4981 | 0.4874 | 0.98 |
| 80 | 0.9282 | 0.9198 | 0.99 |
| 95 | 1.639 | 1.648 | 1.01 |
| 110 | 2.765 | 2.822 | 1.02 |
| 125 | 4.488 | 4.639 | 1.03 |

## Corner ff_hot (ff, 1.95 V, 125 C)

Write margin (mV), the highest bitline voltage that still flips the cell, at the corner's process and temperature:

| supply (V) | GNDH (mV) | schematic | model | model - schematic |
|---|---|---|---|---|
| 1.5 | 110 | 547.6 | 553.0 | +5.4 |
| 1.5 | 130 | 555.0 | 561.6 | +6.6 |
| 1.5 | 150 | 562.5 | 570.1 | +7.6 |
| 1.5 | 170 | 569.4 | 578.7 | +9.3 |
| 1.5 | 190 | 576.4 | 587.3 | +10.9 |
| 1.65 | 110 | 630.0 | 631.8 | +1.8 |
| 1.65 | 130 | 638.0 | 640.3 | +2.3 |
| 1.65 | 150 | 646.1 | 648.9 | +2.8 |
| 1.65 | 170 | 653.1 | 657.5 | +4.4 |
| 1.65 | 190 | 661.1 | 666.0 | +4.9 |
| 1.8 | 110 | 710.5 | 710.5 | +0.0 |
| 1.8 | 130 | 719.2 | 719.1 | -0.1 |
| 1.8 | 150 | 726.8 | 727.7 | +0.9 |
| 1.8 | 170 | 735.3 | 736.3 | +1.0 |
| 1.8 | 190 | 743.4 | 744.8 | +1.4 |
| 1.95 | 110 | 789.5 | 789.3 | -0.2 |
| 1.95 | 130 | 797.8 | 797.9 | +0.1 |
| 1.95 | 150 | 806.5 | 806.5 | +0.0 |
| 1.95 | 170 | 815.5 | 815.0 | -0.5 |
| 1.95 | 190 | 823.7 | 823.6 | -0.1 |

Array leakage (uA), idle, wordlines at 0 V, bitlines at 1.95 V, GNDH at 150 mV:

| temperature (C) | extracted | model | model / extracted |
|---|---|---|---|
| -40 | 0.0003721 | 0.0003721 | 1.00 |
| -25 | 0.001082 | 0.001241 | 1.15 |
| -10 | 0.003655 | 0.004057 | 1.11 |
| 5 | 0.01146 | 0.01204 | 1.05 |
| 20 | 0.03201 | 0.03222 | 1.01 |
| 35 | 0.08006 | 0.07855 | 0.98 |
| 50 | 0.1817 | 0.1764 | 0.97 |
| 65 | 0.3794 | 0.3689 | 0.97 |
| 80 | 0.7378 | 0.7247 | 0.98 |
| 95 | 1.351 | 1.347 | 1.00 |
| 110 | 2.348 | 2.387 | 1.02 |
| 125 | 3.906 | 4.049 | 1.04 |
