# olax-ratio sense amplifier, predicted and simulated

## 1. Design

olax_senseamp is sized by `olax size-sense` from the per-corner sweeps, with the pair at 2.40/0.50 µm, the latch pull-ups at 0.60/0.50 µm, the tail switch at 2.00/0.50 µm, the isolation devices at 1.50/0.50 µm and output inverters of 0.42 and 0.84 µm. The pair is the narrowest grid width whose worst predicted offset sigma over the 15 corners meets the 13 mV target (12.71 mV at ff_150). The isolation devices are the narrowest that charge a latch node within 0.1 ns, and with the extracted latch node wire of 3.58 fF in the dict they came out 1.50 µm (1.20 µm with the former estimate of 1 fF). The amplifier is drawn by layout/olax_senseamp.tcl (README section 3), and the sign-off runs its benches on the extracted amplifier, with the extracted bit cell as the eight-row load of the resolve bench.

## 2. Runs

The figures below come from the runs given in the following table.

| Run | What it gives |
|---|---|
| `olax size-sense` on the sweeps of commit 7235a9f | every predicted figure (build/size/sense.tsv) |
| `signoff run signoff/olax.toml` on the tree of commit 7235a9f, pinned to four cores | on the extracted amplifier, the offset without mismatch at 15 corners, the offset sigma of 40 samples at tt_m40, tt_27 and tt_150 and the resolve time at 15 corners, in ngspice's hsa mode |
| `signoff run signoff/olax.toml` on the tree of commit 25ca58e | the same figures on the schematic amplifier, before it was drawn |
| `tclsh runs/sense_step_offset.tcl` on commit 25ca58e, and again on the working tree of commit 0f1a484 after the runner took the sign-off's hsa mode | the offset bench at 15 corners on the schematic with XPAIRL one grid step wider (2.50 µm), first in ngspice's default mode, then in the hsa mode, which gave the same figures to 0.01 mV at every corner |

## 3. Offset

Without mismatch the extracted amplifier's offset lies between +0.27 and +0.37 mV at the 15 corners (the schematic gave ±0.024 mV, the half width of the bench's last bisection interval), so the row sense_offset (±15 mV) holds with wide margin. The first drawing, with SL and SLB wired unlike each other, gave up to 14.9 mV at ss_150, and the mirrored wiring of the committed layout removed it (README section 3).

The offset sigma of 40 fixed-seed samples is given beside the Pelgrom estimate in the following table. The estimate takes the pair's threshold difference from the kit's coefficient and adds the latch pull-ups' difference weighted by gm_p/gm_n at the trip point.

| Corner | Predicted (mV) | Extracted (mV) | Schematic (mV) |
|---|---|---|---|
| tt_m40 | 12.13 | 10.17 | 13.23 |
| tt_27 | 12.31 | 10.42 | 13.62 |
| tt_150 | 12.65 | 10.84 | 14.11 |

The estimate lay 8 to 10 % under the schematic's samples and lies 14 to 19 % over the extracted amplifier's, and every simulated sigma meets the 15 mV stretch row. A sigma from 40 samples has a standard error of about 11 %. Why the extracted amplifier, whose pair is drawn as two fingers per device with diffusion areas, samples a smaller sigma than the schematic was not studied.

## 4. One-step offset

With XPAIRL one grid step wider (2.40 to 2.50 µm, 4.2 %), the offset of the schematic moves by the amounts given in the following table. The prediction is the change of the pair's current at the trip point over gm_n.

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

The sign agrees at every corner, and tests/sense_test.tcl holds the tt_27 pair (both sides) within a factor of 2. These schematic runs were made with the isolation devices at 1.20 µm. With 1.50 µm, the run of tests/sense_test.tcl at tt_27 gave +9.50 mV with XPAIRL wider and -9.50 mV with XPAIRR wider, against +9.11 mV before. The largest simulated shift on the schematic is 11.30 mV, under the ±15 mV row. On the extracted amplifier the planted fault sense_pair_mismatch, with XPAIRL's two fingers drawn 1.25 µm wide, gave 11.7 to 15.1 mV over the 15 corners and exceeded the row at ss_150 alone, by 0.11 mV (README section 7), so it is caught with almost no margin. The committed layout's own offset, +0.27 to +0.37 mV, has the same sign as the step, and the patch also moves the gates of both halves 40 nm outwards to make room for the wider fingers. A hand prototype with a 1.90 µm pair and 1.00 µm pull-ups gave +17.65 mV for one 0.10 µm step, because its trip point sat higher. The narrower pull-ups of the chosen sizes lower the trip point and the pair's overdrive there.

## 5. Resolve time

The resolve time from SAE at 50 % to an output difference of 0.9 VDD at 100 mV input is given in the following table.

| Corner | Predicted (ns) | Extracted (ns) | Error (ns) |
|---|---|---|---|
| tt_m40 | 0.223 | 0.203 | +0.020 |
| tt_27 | 0.269 | 0.245 | +0.024 |
| tt_150 | 0.362 | 0.344 | +0.018 |
| ff_m40 | 0.206 | 0.185 | +0.021 |
| ff_27 | 0.248 | 0.224 | +0.024 |
| ff_150 | 0.334 | 0.317 | +0.017 |
| ss_m40 | 0.245 | 0.225 | +0.020 |
| ss_27 | 0.295 | 0.270 | +0.025 |
| ss_150 | 0.395 | 0.375 | +0.020 |
| sf_m40 | 0.220 | 0.198 | +0.022 |
| sf_27 | 0.265 | 0.238 | +0.027 |
| sf_150 | 0.357 | 0.327 | +0.030 |
| fs_m40 | 0.227 | 0.209 | +0.018 |
| fs_27 | 0.273 | 0.253 | +0.020 |
| fs_150 | 0.367 | 0.363 | +0.004 |

The prediction is 0.004 to 0.030 ns slow at every corner, well inside the 0.5 ns guard band of the 1.5 ns target, and the worst extracted time, 0.375 ns at ss_150, meets the 2 ns stretch row. On the schematic, which has no wiring, the worst time was 0.250 ns. The latch node wire of the extracted amplifier (3.58 fF on each node) makes most of the difference, and the prediction, which now carries it, is within 0.03 ns. The prediction starts regeneration from the 100 mV input, while the pair already amplifies the difference during the common-mode fall from VDD to the trip point. At tt_27 the isolation devices open about 0.03 ns after SAE crosses 50 % (by the tables' constant-current threshold of 0.81 V), so the 15.3 fF of each bitline (eight rows of 1.38 fF wire and two 0.26 fF access drains) enters only the first part of that fall. A first version of the model took the node capacitance from the kit's operating-point values, which leave out the overlap capacitance, and predicted a regeneration time constant of 26 ps against 53 ps in a transient. The sweeps now measure each capacitance with a small signal, and the second simulations of tests/sense_test.tcl at tt_27, on netlists that carry the sweep's diffusion geometry and the dict's node wire, give the figures in the following table.

| Figure | Predicted | Second simulation | Ratio |
|---|---|---|---|
| trip point | 1.169 V | 1.182 V | 0.988 |
| tail node | 0.0786 V | 0.0772 V | 1.018 |
| gm_n | 198.8 µS | 200.3 µS | 0.993 |
| gm_p | 40.3 µS | 41.3 µS | 0.977 |
| regeneration time constant | 62.4 ps | 64.9 ps | 0.961 |
| access drains on one bitline, 8 rows | 4.228 fF | 4.228 fF | 1.000 |

The trip point is held to 1 % and misses it by 1.1 %, because the tables hold the pair at zero body bias while its source sits on the tail node. That case stays in as a listed miss.

## 6. Not run

The offset bench makes 14 transients in one run, one for each trial input, where the budget of the specification counts one transient per sample. The one-step offset of section 4 was simulated on the schematic.
