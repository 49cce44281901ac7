# Column bench on the schematic

The column olax_column16 with the replica timer olax_replica16 beside it and 16 amplifiers on SAE was run through `signoff sim signoff/olax.toml column --schematic` at the 15 corners by `tclsh runs/column.tcl`. Each run is two transients from initial conditions, each with a write and a read of row 0 and of row 15 and a second read of row 0, so six reads a corner. The schematic has no wire, so the predictions set beside it are those of `olax size-column -schematic`, which takes the sizes of design/olax_column16.sizes.tcl (k = 16) on bitlines and SAE without the extracted wire of the bit cell and the amplifier; the amplifier's latch node and resolve time stay those that `olax size-sense` predicts for the extracted amplifier. The column's layout, and so its extracted runs, do not exist yet.

## 1. Rows of the next release

The following table holds the simulated figures against the rows of the next release's specification (section 7.5 of the architecture): the wrong reads of both transients, the least and greatest split at SAE over the six reads, and the greatest access time.

| Corner | Wrong reads (≤ 0) | Least split (≥ 90 mV) | Greatest split (≤ 600 mV, stretch) | Access (≤ 2.5 ns) |
|---|---|---|---|---|
| tt_m40 | 0 | 2102.6 mV | 2108.7 mV (missed) | 0.432 ns |
| tt_27 | 0 | 1818.5 mV | 1825.2 mV (missed) | 0.499 ns |
| tt_150 | 0 | 1432.9 mV | 1437.8 mV (missed) | 0.626 ns |
| ff_m40 | 0 | 2175.8 mV | 2182.2 mV (missed) | 0.404 ns |
| ff_27 | 0 | 1886.6 mV | 1893.4 mV (missed) | 0.466 ns |
| ff_150 | 0 | 1489.3 mV | 1494.1 mV (missed) | 0.581 ns |
| ss_m40 | 0 | 1993.9 mV | 2000.5 mV (missed) | 0.464 ns |
| ss_27 | 0 | 1722.8 mV | 1729.5 mV (missed) | 0.538 ns |
| ss_150 | 0 | 1358.9 mV | 1363.5 mV (missed) | 0.676 ns |
| sf_m40 | 0 | 2385.5 mV | 2393.8 mV (missed) | 0.432 ns |
| sf_27 | 0 | 2077.2 mV | 2085.2 mV (missed) | 0.498 ns |
| sf_150 | 0 | 1646.8 mV | 1651.9 mV (missed) | 0.621 ns |
| fs_m40 | 0 | 1824.7 mV | 1828.6 mV (missed) | 0.435 ns |
| fs_27 | 0 | 1574.3 mV | 1578.6 mV (missed) | 0.503 ns |
| fs_150 | 0 | 1234.3 mV | 1237.8 mV (missed) | 0.633 ns |

Missed on the schematic: column_split_max at 15 of 15 corners.

## 2. Predictions term by term

The following table sets each predicted term beside the simulated one, the latter the mean over the six reads. The slope is the data bitline's fall from 50 to 150 mV under VDD; the replica time runs from WL1 at 50 % to the instant the replica line meets the threshold inverter's output, the replica term is the data split at that instant, the delay from there to SAE at 50 % and the delay term the split gained in it; the split and the access time are those of the rows. A ratio is the simulated figure over the predicted one.

| Corner | Slope (V/ns) | Replica time (ns) | Replica term (mV) | Delay (ns) | Delay term (mV) | SAE (ns) | Split (mV) | Access (ns) |
|---|---|---|---|---|---|---|---|---|
| tt_m40 | 5.48 / 5.40 (1.01) | 0.065 / 0.022 (2.95) | 304 / 119 (2.54) | 0.299 / 0.293 (1.02) | 1802 / 1554 (1.16) | 0.364 / 0.315 (1.16) | 2105 / 1673 (1.26) | 0.432 / 0.396 (1.09) |
| tt_27 | 4.49 / 4.30 (1.04) | 0.080 / 0.027 (2.97) | 295 / 118 (2.50) | 0.340 / 0.329 (1.03) | 1526 / 1392 (1.10) | 0.420 / 0.357 (1.18) | 1821 / 1510 (1.21) | 0.499 / 0.459 (1.09) |
| tt_150 | 3.19 / 2.99 (1.07) | 0.112 / 0.038 (2.94) | 269 / 114 (2.35) | 0.415 / 0.398 (1.04) | 1166 / 1166 (1.00) | 0.527 / 0.436 (1.21) | 1435 / 1281 (1.12) | 0.625 / 0.584 (1.07) |
| ff_m40 | 6.08 / 6.39 (0.95) | 0.061 / 0.019 (3.20) | 316 / 121 (2.62) | 0.284 / 0.273 (1.04) | 1862 / 1708 (1.09) | 0.345 / 0.292 (1.18) | 2178 / 1829 (1.19) | 0.404 / 0.364 (1.11) |
| ff_27 | 4.98 / 5.13 (0.97) | 0.075 / 0.023 (3.25) | 307 / 120 (2.56) | 0.322 / 0.306 (1.05) | 1583 / 1536 (1.03) | 0.397 / 0.330 (1.20) | 1889 / 1656 (1.14) | 0.465 / 0.419 (1.11) |
| ff_150 | 3.54 / 3.59 (0.99) | 0.103 / 0.032 (3.21) | 276 / 116 (2.37) | 0.392 / 0.369 (1.06) | 1216 / 1294 (0.94) | 0.495 / 0.401 (1.23) | 1492 / 1410 (1.06) | 0.581 / 0.531 (1.09) |
| ss_m40 | 4.87 / 4.55 (1.07) | 0.070 / 0.026 (2.71) | 292 / 118 (2.47) | 0.316 / 0.314 (1.01) | 1705 / 1410 (1.21) | 0.386 / 0.340 (1.14) | 1997 / 1529 (1.31) | 0.464 / 0.433 (1.07) |
| ss_27 | 4.01 / 3.59 (1.11) | 0.087 / 0.032 (2.73) | 283 / 116 (2.43) | 0.359 / 0.356 (1.01) | 1443 / 1258 (1.15) | 0.447 / 0.388 (1.15) | 1726 / 1375 (1.26) | 0.537 / 0.504 (1.07) |
| ss_150 | 2.84 / 2.47 (1.15) | 0.123 / 0.045 (2.73) | 260 / 112 (2.31) | 0.440 / 0.431 (1.02) | 1102 / 1049 (1.05) | 0.563 / 0.477 (1.18) | 1361 / 1162 (1.17) | 0.675 / 0.646 (1.05) |
| sf_m40 | 5.76 / 6.21 (0.93) | 0.064 / 0.021 (3.04) | 332 / 129 (2.58) | 0.307 / 0.294 (1.05) | 2057 / 1778 (1.16) | 0.371 / 0.314 (1.18) | 2389 / 1907 (1.25) | 0.432 / 0.385 (1.12) |
| sf_27 | 4.79 / 4.96 (0.97) | 0.078 / 0.026 (3.02) | 325 / 127 (2.56) | 0.349 / 0.330 (1.06) | 1755 / 1596 (1.10) | 0.427 / 0.356 (1.20) | 2081 / 1724 (1.21) | 0.497 / 0.445 (1.12) |
| sf_150 | 3.43 / 3.44 (1.00) | 0.109 / 0.036 (3.03) | 303 / 124 (2.45) | 0.424 / 0.398 (1.06) | 1346 / 1336 (1.01) | 0.533 / 0.434 (1.23) | 1650 / 1459 (1.13) | 0.621 / 0.565 (1.10) |
| fs_m40 | 5.14 / 4.73 (1.09) | 0.067 / 0.023 (2.89) | 278 / 110 (2.52) | 0.293 / 0.292 (1.00) | 1548 / 1364 (1.14) | 0.359 / 0.315 (1.14) | 1826 / 1474 (1.24) | 0.434 / 0.408 (1.06) |
| fs_27 | 4.18 / 3.76 (1.11) | 0.083 / 0.029 (2.85) | 266 / 109 (2.45) | 0.333 / 0.330 (1.01) | 1310 / 1221 (1.07) | 0.416 / 0.359 (1.16) | 1576 / 1330 (1.19) | 0.503 / 0.473 (1.06) |
| fs_150 | 2.94 / 2.60 (1.13) | 0.115 / 0.040 (2.88) | 235 / 105 (2.24) | 0.408 / 0.400 (1.02) | 1001 / 1026 (0.98) | 0.524 / 0.440 (1.19) | 1236 / 1130 (1.09) | 0.632 / 0.604 (1.05) |

Each cell gives the simulated and the predicted figure and their ratio. The ratio furthest from 1 of each column is: slope_v_ns 1.15 at ss_150, t_replica_ns 3.25 at ff_27, replica_mv 2.62 at ff_m40, t_delay_ns 1.06 at ff_150, delay_mv 1.21 at ss_m40, sae_ns 1.23 at ff_150, split_mv 1.31 at ss_m40, access_ns 1.12 at sf_m40.

## 3. Figures that are not rows

The following table gives the bitlines' largest rise above VDD when the precharge turns off, before the word line rises, and the outputs' largest excursion before SAE reaches 10 %, each the greater of the two transients.

| Corner | Bitline over VDD (mV) | Output before SAE (mV) |
|---|---|---|
| tt_m40 | 530.8 | 10.1 |
| tt_27 | 553.5 | 11.7 |
| tt_150 | 502.4 | 16.3 |
| ff_m40 | 528.7 | 9.6 |
| ff_27 | 545.4 | 11.4 |
| ff_150 | 487.9 | 15.8 |
| ss_m40 | 531.8 | 10.9 |
| ss_27 | 559.5 | 12.2 |
| ss_150 | 514.5 | 16.9 |
| sf_m40 | 533.3 | 10.3 |
| sf_27 | 564.3 | 10.8 |
| sf_150 | 525.8 | 14.8 |
| fs_m40 | 525.7 | 10.3 |
| fs_27 | 536.8 | 12.7 |
| fs_150 | 472.5 | 18.0 |

## 4. Predictions on the extracted loads

The following table gives the figures that `olax size-column` predicts with the extracted wire of the bit cell and the amplifier, from which it chose k and the sizes. They will be set beside the column bench once the column is laid out and extracted.

| Corner | Slope (V/ns) | Replica term (mV) | Delay term (mV) | Split (mV) | Access (ns) |
|---|---|---|---|---|---|
| tt_m40 | 1.988 | 101.3 | 701.7 | 802.9 | 0.525 |
| tt_27 | 1.592 | 99.8 | 635.1 | 734.9 | 0.611 |
| tt_150 | 1.111 | 95.9 | 537.2 | 633.2 | 0.781 |
| ff_m40 | 2.269 | 101.4 | 746.0 | 847.4 | 0.484 |
| ff_27 | 1.832 | 100.2 | 677.3 | 777.6 | 0.560 |
| ff_150 | 1.289 | 96.6 | 575.7 | 672.3 | 0.713 |
| ss_m40 | 1.723 | 101.0 | 656.2 | 757.3 | 0.574 |
| ss_27 | 1.370 | 99.3 | 591.8 | 691.1 | 0.671 |
| ss_150 | 0.947 | 95.2 | 498.2 | 593.4 | 0.862 |
| sf_m40 | 2.198 | 108.7 | 780.4 | 889.1 | 0.517 |
| sf_27 | 1.766 | 107.4 | 707.4 | 814.8 | 0.601 |
| sf_150 | 1.235 | 103.9 | 596.8 | 700.6 | 0.766 |
| fs_m40 | 1.794 | 93.9 | 632.1 | 726.0 | 0.535 |
| fs_27 | 1.433 | 92.4 | 571.6 | 664.0 | 0.623 |
| fs_150 | 0.999 | 88.2 | 485.0 | 573.2 | 0.799 |

