# olax-ratio sense amplifier, predicted and simulated

## 1. Design

olax_senseamp is sized by `olax size-sense` from the per-corner sweeps, with the pair at 2.40/0.50 µm, the latch pull-ups at 0.60/0.50 µm, the tail switch at 2.00/0.50 µm, the isolation devices at 1.20/0.50 µm and output inverters of 0.42 and 0.84 µm. The pair is the narrowest grid width whose worst predicted offset sigma over the 15 corners meets the 13 mV target (12.71 mV at ff_150). The amplifier has no layout yet, so every simulated figure below comes from the schematic. In the sign-off runs the eight bit cells on each bitline of the resolve bench are the extracted bit cell. The bit cell changed after the offset figures below were taken (Q1 0.90, Q2 1.25, Q4 0.42 µm in place of 0.42, 4.00, 0.50 µm), and the resolve time was taken again with the new cell as its load.

## 2. Runs

The figures below come from three runs, given in the following table.

| Run | What it gives |
|---|---|
| `olax size-sense` on fresh sweeps of commit 25ca58e | every predicted figure (build/size/sense.tsv) |
| `signoff run signoff/olax.toml` on the tree of commit 25ca58e, pinned to four cores | offset without mismatch at 15 corners, offset sigma of 40 samples at tt_m40, tt_27 and tt_150, resolve time at 15 corners, in ngspice's hsa mode |
| `tclsh runs/sense_step_offset.tcl` on commit 25ca58e, and again on the working tree of commit 0f1a484 after the runner took the sign-off's hsa mode | the offset bench at 15 corners on the schematic with XPAIRL one grid step wider (2.50 µm), first in ngspice's default mode, then in the hsa mode, which gave the same figures to 0.01 mV at every corner |
| `olax size-sense` and `signoff run signoff/olax.toml` on the working tree of commit f0b1dc3, with the bitline wire of its extracted bit cell (1.38 fF) in the dict | the predicted and simulated resolve times of section 5 |

## 3. Offset

Without mismatch the offset bench gave ±0.024 mV at every corner, which is the half width of its last bisection interval. The row sense_offset (±15 mV) is met on the schematic at all 15 corners and stays open in signoff/pending until the layout exists.

The offset sigma of 40 fixed-seed samples is given beside the Pelgrom estimate in the following table. The estimate takes the pair's threshold difference from the kit's coefficient and adds the latch pull-ups' difference weighted by gm_p/gm_n at the trip point.

| Corner | Predicted (mV) | Simulated (mV) | Error (mV) |
|---|---|---|---|
| tt_m40 | 12.13 | 13.23 | -1.10 |
| tt_27 | 12.31 | 13.62 | -1.31 |
| tt_150 | 12.65 | 14.11 | -1.46 |

The estimate lies 8 to 10 % under the samples at each typical corner. A sigma from 40 samples has a standard error of about 11 %, so these runs cannot tell the estimate's bias from sampling. The largest error, 1.46 mV, is under the 2.0 mV guard band of the 13 mV target, and every simulated sigma meets the 15 mV stretch row.

## 4. One-step offset

With XPAIRL one grid step wider (2.40 to 2.50 µm, 4.2 %), the offset moves by the amounts given in the following table. The prediction is the change of the pair's current at the trip point over gm_n.

| Corner | Predicted (mV) | Simulated (mV) | Ratio |
|---|---|---|---|
| tt_m40 | +6.42 | +8.23 | 0.78 |
| tt_27 | +7.52 | +9.11 | 0.83 |
| tt_150 | +9.74 | +11.16 | 0.87 |
| ff_m40 | +6.86 | +8.28 | 0.83 |
| ff_27 | +7.95 | +9.16 | 0.87 |
| ff_150 | +10.15 | +11.11 | 0.91 |
| ss_m40 | +6.01 | +8.23 | 0.73 |
| ss_27 | +7.13 | +9.16 | 0.78 |
| ss_150 | +9.35 | +11.21 | 0.83 |
| sf_m40 | +5.95 | +8.03 | 0.74 |
| sf_27 | +7.04 | +9.11 | 0.77 |
| sf_150 | +9.24 | +11.30 | 0.82 |
| fs_m40 | +6.90 | +8.42 | 0.82 |
| fs_27 | +8.01 | +9.20 | 0.87 |
| fs_150 | +10.25 | +10.91 | 0.94 |

The sign agrees at every corner, and tests/sense_test.tcl holds the tt_27 pair (both sides) within a factor of 2. The largest simulated shift is 11.30 mV, under the ±15 mV row, so the planted fault sense_pair_mismatch will not trip sense_offset at these sizes. A hand prototype with a 1.90 µm pair and 1.00 µm pull-ups gave +17.65 mV for one 0.10 µm step, because its trip point sat higher. The narrower pull-ups of the chosen sizes lower the trip point and the pair's overdrive there.

## 5. Resolve time

The resolve time from SAE at 50 % to an output difference of 0.9 VDD at 100 mV input is given in the following table.

| Corner | Predicted (ns) | Simulated (ns) | Error (ns) |
|---|---|---|---|
| tt_m40 | 0.181 | 0.110 | +0.071 |
| tt_27 | 0.218 | 0.149 | +0.069 |
| tt_150 | 0.293 | 0.232 | +0.061 |
| ff_m40 | 0.167 | 0.105 | +0.062 |
| ff_27 | 0.201 | 0.141 | +0.060 |
| ff_150 | 0.271 | 0.217 | +0.054 |
| ss_m40 | 0.197 | 0.116 | +0.081 |
| ss_27 | 0.238 | 0.157 | +0.081 |
| ss_150 | 0.318 | 0.250 | +0.068 |
| sf_m40 | 0.177 | 0.104 | +0.073 |
| sf_27 | 0.214 | 0.137 | +0.077 |
| sf_150 | 0.287 | 0.215 | +0.072 |
| fs_m40 | 0.185 | 0.118 | +0.067 |
| fs_27 | 0.222 | 0.161 | +0.061 |
| fs_150 | 0.299 | 0.249 | +0.050 |

The prediction is 0.05 to 0.08 ns slow at every corner, well inside the 0.5 ns guard band of the 1.5 ns target, and the worst simulated time, 0.250 ns at ss_150, meets the 2 ns stretch row. The prediction starts regeneration from the 100 mV input, while the pair already amplifies the difference during the common-mode fall from VDD to the trip point. At tt_27 the isolation devices open about 0.03 ns after SAE crosses 50 % (by the tables' constant-current threshold of 0.81 V), so the 15.3 fF of each bitline (eight rows of 1.38 fF wire and two 0.26 fF access drains) enters only the first part of that fall. A first version of the model took the node capacitance from the kit's operating-point values, which leave out the overlap capacitance, and predicted a regeneration time constant of 26 ps against 53 ps in a transient. The sweeps now measure each capacitance with a small signal, and the second simulations of tests/sense_test.tcl at tt_27 give the figures in the following table.

| Figure | Predicted | Second simulation | Ratio |
|---|---|---|---|
| trip point | 1.169 V | 1.182 V | 0.988 |
| tail node | 0.0786 V | 0.0772 V | 1.018 |
| gm_n | 198.8 µS | 200.3 µS | 0.993 |
| gm_p | 40.3 µS | 41.3 µS | 0.977 |
| regeneration time constant | 50.3 ps | 53.6 ps | 0.937 |
| access drains on one bitline, 8 rows | 4.228 fF | 4.228 fF | 1.000 |

The trip point is held to 1 % and misses it by 1.1 %, because the tables hold the pair at zero body bias while its source sits on the tail node. That case stays in as a listed miss.

## 6. Not run

No figure here comes from an extracted amplifier. The offset bench makes 14 transients in one run, one for each trial input, where the budget of the specification counts one transient per sample. The latch node wire of 1 fF in the prediction is an estimate until the layout exists.
