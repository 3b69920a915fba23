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
once at each corner below, without mismatch, two corners at a time. A schematic figure
is ngspice on the transistors; a model figure is Icarus on the real-number model with
that corner's parameters.

## Summary

| corner | write margin, largest model - schematic (mV) | leakage, model / schematic | write-margin points without a figure |
|---|---|---|---|
| tt | +3.4 | 0.98 to 1.13 | 0 of 20 |
| fs_hot | +7.0 | 0.97 to 1.24 | 0 of 20 |
| ff_hot | +11.3 | 0.97 to 1.15 | 0 of 20 |

The plane passes exactly through its three points, so its error grows towards the far
corners of the grid. The leakage terms are fitted where the Arrhenius term rules (ten
times the coldest point and more), so the largest ratios come at the cold end, on the
smallest leakage.

## Corner tt (tt, 1.8 V, 27 C)

Write margin (mV), the highest bitline voltage that still flips the cell, at the corner's process and temperature:

| supply (V) | GNDH (mV) | schematic | model | model - schematic |
|---|---|---|---|---|
| 1.5 | 110 | 508.4 | 509.0 | +0.6 |
| 1.5 | 130 | 515.3 | 516.5 | +1.2 |
| 1.5 | 150 | 522.2 | 524.0 | +1.8 |
| 1.5 | 170 | 529.0 | 531.4 | +2.4 |
| 1.5 | 190 | 535.5 | 538.9 | +3.4 |
| 1.65 | 110 | 591.7 | 592.0 | +0.3 |
| 1.65 | 130 | 599.2 | 599.5 | +0.3 |
| 1.65 | 150 | 606.7 | 607.0 | +0.3 |
| 1.65 | 170 | 613.7 | 614.4 | +0.7 |
| 1.65 | 190 | 620.6 | 621.9 | +1.3 |
| 1.8 | 110 | 674.8 | 675.0 | +0.2 |
| 1.8 | 130 | 682.8 | 682.5 | -0.3 |
| 1.8 | 150 | 689.8 | 690.0 | +0.2 |
| 1.8 | 170 | 697.8 | 697.4 | -0.4 |
| 1.8 | 190 | 704.5 | 704.9 | +0.4 |
| 1.95 | 110 | 757.2 | 758.0 | +0.8 |
| 1.95 | 130 | 765.2 | 765.5 | +0.3 |
| 1.95 | 150 | 772.8 | 773.0 | +0.2 |
| 1.95 | 170 | 780.8 | 780.4 | -0.4 |
| 1.95 | 190 | 788.3 | 787.9 | -0.4 |

Array leakage (uA), idle, wordlines at 0 V, bitlines at 1.8 V, GNDH at 150 mV:

| temperature (C) | schematic | model | model / schematic |
|---|---|---|---|
| -40 | 0.0001206 | 0.0001206 | 1.00 |
| -25 | 0.0001419 | 0.0001501 | 1.06 |
| -10 | 0.0002441 | 0.000277 | 1.13 |
| 5 | 0.0006533 | 0.0007399 | 1.13 |
| 20 | 0.002052 | 0.002208 | 1.08 |
| 35 | 0.006169 | 0.006343 | 1.03 |
| 50 | 0.01693 | 0.01686 | 1.00 |
| 65 | 0.04218 | 0.04135 | 0.98 |
| 80 | 0.09623 | 0.09418 | 0.98 |
| 95 | 0.2031 | 0.2007 | 0.99 |
| 110 | 0.4005 | 0.4033 | 1.01 |
| 125 | 0.7452 | 0.7691 | 1.03 |

## Corner fs_hot (fs, 1.5 V, 125 C)

Write margin (mV), the highest bitline voltage that still flips the cell, at the corner's process and temperature:

| supply (V) | GNDH (mV) | schematic | model | model - schematic |
|---|---|---|---|---|
| 1.5 | 110 | 363.9 | 364.3 | +0.4 |
| 1.5 | 130 | 371.9 | 371.5 | -0.4 |
| 1.5 | 150 | 378.4 | 378.7 | +0.3 |
| 1.5 | 170 | 385.8 | 385.9 | +0.1 |
| 1.5 | 190 | 393.2 | 393.1 | -0.1 |
| 1.65 | 110 | 441.6 | 441.0 | -0.6 |
| 1.65 | 130 | 449.0 | 448.2 | -0.8 |
| 1.65 | 150 | 457.2 | 455.4 | -1.8 |
| 1.65 | 170 | 465.3 | 462.6 | -2.7 |
| 1.65 | 190 | 472.8 | 469.8 | -3.0 |
| 1.8 | 110 | 515.9 | 517.7 | +1.8 |
| 1.8 | 130 | 524.6 | 524.9 | +0.3 |
| 1.8 | 150 | 533.2 | 532.1 | -1.1 |
| 1.8 | 170 | 541.3 | 539.3 | -2.0 |
| 1.8 | 190 | 549.5 | 546.5 | -3.0 |
| 1.95 | 110 | 587.5 | 594.5 | +7.0 |
| 1.95 | 130 | 596.7 | 601.7 | +5.0 |
| 1.95 | 150 | 605.8 | 608.8 | +3.0 |
| 1.95 | 170 | 615.2 | 616.0 | +0.8 |
| 1.95 | 190 | 623.7 | 623.2 | -0.5 |

Array leakage (uA), idle, wordlines at 0 V, bitlines at 1.5 V, GNDH at 150 mV:

| temperature (C) | schematic | model | model / schematic |
|---|---|---|---|
| -40 | 0.000466 | 0.0005802 | 1.24 |
| -25 | 0.001907 | 0.002152 | 1.13 |
| -10 | 0.006542 | 0.006874 | 1.05 |
| 5 | 0.0193 | 0.01937 | 1.00 |
| 20 | 0.05015 | 0.04911 | 0.98 |
| 35 | 0.1172 | 0.1137 | 0.97 |
| 50 | 0.2509 | 0.2435 | 0.97 |
| 65 | 0.4981 | 0.4874 | 0.98 |
| 80 | 0.9282 | 0.9199 | 0.99 |
| 95 | 1.639 | 1.648 | 1.01 |
| 110 | 2.766 | 2.822 | 1.02 |
| 125 | 4.489 | 4.64 | 1.03 |

## Corner ff_hot (ff, 1.95 V, 125 C)

Write margin (mV), the highest bitline voltage that still flips the cell, at the corner's process and temperature:

| supply (V) | GNDH (mV) | schematic | model | model - schematic |
|---|---|---|---|---|
| 1.5 | 110 | 547.6 | 552.9 | +5.3 |
| 1.5 | 130 | 555.0 | 561.6 | +6.6 |
| 1.5 | 150 | 562.5 | 570.3 | +7.8 |
| 1.5 | 170 | 569.4 | 579.0 | +9.6 |
| 1.5 | 190 | 576.4 | 587.7 | +11.3 |
| 1.65 | 110 | 630.5 | 631.6 | +1.1 |
| 1.65 | 130 | 638.0 | 640.3 | +2.3 |
| 1.65 | 150 | 646.1 | 649.0 | +2.9 |
| 1.65 | 170 | 653.1 | 657.7 | +4.6 |
| 1.65 | 190 | 660.6 | 666.4 | +5.8 |
| 1.8 | 110 | 710.5 | 710.4 | -0.1 |
| 1.8 | 130 | 719.2 | 719.1 | -0.1 |
| 1.8 | 150 | 727.3 | 727.8 | +0.5 |
| 1.8 | 170 | 735.4 | 736.5 | +1.1 |
| 1.8 | 190 | 743.4 | 745.2 | +1.8 |
| 1.95 | 110 | 789.5 | 789.2 | -0.3 |
| 1.95 | 130 | 798.2 | 797.9 | -0.3 |
| 1.95 | 150 | 806.9 | 806.6 | -0.3 |
| 1.95 | 170 | 815.5 | 815.3 | -0.2 |
| 1.95 | 190 | 823.7 | 824.0 | +0.3 |

Array leakage (uA), idle, wordlines at 0 V, bitlines at 1.95 V, GNDH at 150 mV:

| temperature (C) | schematic | model | model / schematic |
|---|---|---|---|
| -40 | 0.0003736 | 0.0003736 | 1.00 |
| -25 | 0.001085 | 0.001242 | 1.15 |
| -10 | 0.003657 | 0.004059 | 1.11 |
| 5 | 0.01146 | 0.01204 | 1.05 |
| 20 | 0.03201 | 0.03222 | 1.01 |
| 35 | 0.08006 | 0.07855 | 0.98 |
| 50 | 0.1817 | 0.1764 | 0.97 |
| 65 | 0.3794 | 0.369 | 0.97 |
| 80 | 0.7378 | 0.7248 | 0.98 |
| 95 | 1.351 | 1.348 | 1.00 |
| 110 | 2.348 | 2.387 | 1.02 |
| 125 | 3.907 | 4.05 | 1.04 |
