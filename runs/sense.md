# olax-ratio sense amplifier, predicted and simulated

## 1. Design

olax_senseamp is sized by `olax size-sense` from the per-corner sweeps, with the pair at 2.30/0.50 µm, the latch pull-ups at 0.60/0.50 µm, the tail switch at 2.00/0.50 µm, the isolation devices at 1.50/0.50 µm and output inverters of 0.42 and 0.84 µm. The pair is the narrowest grid width whose worst predicted offset sigma over the 15 corners meets the 13 mV target (12.99 mV at ff_150). Until the pair's tables carried its body bias on the tail node (README section 5.6), the same search chose 2.40 µm (12.71 mV); the body effect lowered the predicted sigma by about 0.3 mV at every width, and the amplifier, its layout and the planted fault were redrawn at 2.30 µm. The isolation devices are the narrowest that charge a latch node within 0.1 ns, and with the extracted latch node wire of 3.58 fF in the dict they came out 1.50 µm (1.20 µm with the former estimate of 1 fF). The amplifier is drawn by layout/olax_senseamp.tcl (README section 3), and the sign-off runs its benches on the extracted amplifier, with the extracted bit cell as the eight-row load of the resolve bench.

## 2. Runs

The figures below come from the runs given in the following table. Commit 0015739 holds the amplifier at 2.30 µm, and later commits change no cell, bench or size.

| Run | What it gives |
|---|---|
| `olax size-sense` on the sweeps of commit 0015739 (`make sense-check`) | every predicted figure (build/size/sense.tsv) |
| `signoff run signoff/olax.toml` on commit 0015739, pinned to six cores | on the extracted amplifier, the offset without mismatch at 15 corners, the offset sigma of 40 samples at tt_m40, tt_27 and tt_150, the resolve time at 15 corners and the planted fault sense_pair_mismatch, in ngspice's hsa mode |
| `signoff sim signoff/olax.toml sense_offset --schematic --corner tt_m40,tt_27,tt_150` on commit 0015739 | the offset without mismatch and the sigma of the same 40 samples on the schematic amplifier |
| `tclsh runs/sense_mc.tcl` on a copy of commit 0015739 | the offset sigma of 400 samples at tt_27 on the schematic and on the extracted amplifier (runs/sense_mc.md) |
| `tclsh runs/sense_step_offset.tcl` on commit 0015739 | the offset bench at 15 corners on the schematic with XPAIRL one grid step wider (2.40 µm) |
| `tclsh tests/sense_test.tcl` on commit 0015739 (`make sense-test`) | the second simulations of section 5 at tt_27 |

## 3. Offset

Without mismatch the extracted amplifier's offset lies between +0.27 and +0.37 mV at the 15 corners (the schematic gave ±0.024 mV, the half width of the bench's last bisection interval), so the row sense_offset (±15 mV) holds with wide margin. The first drawing, with SL and SLB wired unlike each other, gave up to 14.9 mV at ss_150, and the mirrored wiring of the committed layout removed it (README section 3).

The offset sigma of 40 fixed-seed samples is given beside the Pelgrom estimate in the following table. The estimate takes the pair's threshold difference from the kit's coefficient and adds the latch pull-ups' difference weighted by gm_p/gm_n at the trip point.

| Corner | Predicted (mV) | Extracted (mV) | Schematic (mV) |
|---|---|---|---|
| tt_m40 | 12.41 | 9.17 | 13.59 |
| tt_27 | 12.59 | 9.47 | 14.00 |
| tt_150 | 12.93 | 9.98 | 14.53 |

Every simulated sigma meets the 15 mV stretch row. On 40 samples the estimate lies 7 to 11 % under the schematic and 30 to 35 % over the extracted amplifier, while a sigma from 40 samples has a 95 % band of about ±22 %. To tell model, layout and sampling apart, the bench was run on 400 fixed-seed samples at tt_27, once on each netlist (runs/sense_mc.md), with the figures given in the following table. The band is the 95 % interval of the sigma from the chi-square quantiles of 399 degrees of freedom.

| Netlist | Sigma of 400 samples (mV) | 95 % band (mV) | Predicted (mV) | Predicted / sampled |
|---|---|---|---|---|
| schematic | 13.254 | 12.395 to 14.242 | 12.59 | 0.950 |
| extracted | 11.874 | 11.104 to 12.759 | 12.59 | 1.060 |

Sampling explains most of the gap seen at 40 samples: the extracted sigma at tt_27 rises from 9.47 mV on 40 samples to 11.87 mV on 400, so the 40-sample draw lay 20 % low, near the edge of its band. The prediction, 12.59 mV, lies inside the 95 % band of both 400-sample draws, 5 % under the schematic's sigma and 6 % over the extracted amplifier's, so on 400 samples the model's error cannot be told from sampling. The remaining 10 % between the schematic and the extracted amplifier, both drawn with the same fixed seed, comes from the layout, whose pair is drawn as two fingers per device with diffusion areas and wired latch nodes. Which element of the layout lowers the sigma was not studied.

## 4. One-step offset

With XPAIRL one grid step wider (2.30 to 2.40 µm, 4.3 %), the offset of the schematic moves by the amounts given in the following table. The prediction is the change of the pair's current at the trip point over gm_n.

| Corner | Predicted (mV) | Simulated (mV) | Ratio |
|---|---|---|---|
| tt_m40 | +6.80 | +9.35 | 0.73 |
| tt_27 | +7.94 | +10.33 | 0.77 |
| tt_150 | +10.22 | +12.52 | 0.82 |
| ff_m40 | +7.25 | +9.35 | 0.78 |
| ff_27 | +8.37 | +10.33 | 0.81 |
| ff_150 | +10.63 | +12.48 | 0.85 |
| ss_m40 | +6.39 | +9.30 | 0.69 |
| ss_27 | +7.55 | +10.33 | 0.73 |
| ss_150 | +9.84 | +12.62 | 0.78 |
| sf_m40 | +6.30 | +9.11 | 0.69 |
| sf_27 | +7.43 | +10.28 | 0.72 |
| sf_150 | +9.69 | +12.72 | 0.76 |
| fs_m40 | +7.31 | +9.50 | 0.77 |
| fs_27 | +8.46 | +10.38 | 0.82 |
| fs_150 | +10.77 | +12.28 | 0.88 |

The sign agrees at every corner, and tests/sense_test.tcl holds the tt_27 pair (both sides, +7.94 against +10.33 mV and -7.94 against -10.33 mV) within a factor of 2. The prediction lies 15 to 31 % under the simulated step; the pair's current step at a fixed trip point leaves out the trip point's own shift. The largest simulated shift on the schematic is 12.72 mV, under the ±15 mV row. On the extracted amplifier the planted fault sense_pair_mismatch, with XPAIRL's two fingers drawn 1.20 µm wide, gave 12.72 to 16.38 mV over the 15 corners in the sign-off of commit 0015739 and exceeded the row at four corners, by up to 1.38 mV at ss_150 (README section 7). At the former pair of 2.40 µm it had exceeded the row at ss_150 alone, by 0.11 mV. The committed layout's own offset, +0.27 to +0.37 mV, has the same sign as the step, and the patch also moves the gates of both halves 40 nm outwards to make room for the wider fingers. A hand prototype with a 1.90 µm pair and 1.00 µm pull-ups gave +17.65 mV for one 0.10 µm step, because its trip point sat higher. The narrower pull-ups of the chosen sizes lower the trip point and the pair's overdrive there.

## 5. Resolve time

The resolve time from SAE at 50 % to an output difference of 0.9 VDD at 100 mV input is given in the following table.

| Corner | Predicted (ns) | Extracted (ns) | Error (ns) |
|---|---|---|---|
| tt_m40 | 0.227 | 0.204 | +0.023 |
| tt_27 | 0.273 | 0.246 | +0.027 |
| tt_150 | 0.366 | 0.343 | +0.023 |
| ff_m40 | 0.209 | 0.185 | +0.024 |
| ff_27 | 0.251 | 0.224 | +0.027 |
| ff_150 | 0.338 | 0.316 | +0.022 |
| ss_m40 | 0.249 | 0.226 | +0.023 |
| ss_27 | 0.299 | 0.271 | +0.028 |
| ss_150 | 0.400 | 0.375 | +0.025 |
| sf_m40 | 0.223 | 0.199 | +0.024 |
| sf_27 | 0.269 | 0.238 | +0.031 |
| sf_150 | 0.361 | 0.327 | +0.034 |
| fs_m40 | 0.230 | 0.209 | +0.021 |
| fs_27 | 0.277 | 0.253 | +0.024 |
| fs_150 | 0.372 | 0.362 | +0.010 |

The prediction is 0.010 to 0.034 ns slow at every corner, well inside the 0.5 ns guard band of the 1.5 ns target, and the worst extracted time, 0.375 ns at ss_150, meets the 2 ns stretch row. On the schematic, which has no wiring, the worst time was 0.250 ns in the sign-off of commit 25ca58e, whose sizes were earlier ones. The latch node wire of the extracted amplifier (3.58 fF on each node) makes most of the difference, and the prediction, which now carries it, is within 0.034 ns. The prediction starts regeneration from the 100 mV input, while the pair already amplifies the difference during the common-mode fall from VDD to the trip point. At tt_27 the isolation devices open about 0.03 ns after SAE crosses 50 % (by the tables' constant-current threshold of 0.81 V), so the 15.3 fF of each bitline (eight rows of 1.38 fF wire and two 0.26 fF access drains) enters only the first part of that fall. A first version of the model took the node capacitance from the kit's operating-point values, which leave out the overlap capacitance, and predicted a regeneration time constant of 26 ps against 53 ps in a transient. The sweeps now measure each capacitance with a small signal, and the second simulations of tests/sense_test.tcl at tt_27, on netlists that carry the sweep's diffusion geometry and the dict's node wire, give the figures in the following table.

| Figure | Predicted | Second simulation | Ratio |
|---|---|---|---|
| trip point | 1.187 V | 1.188 V | 1.000 |
| tail node | 0.0767 V | 0.0766 V | 1.001 |
| gm_n | 192.3 µS | 194.4 µS | 0.989 |
| gm_p | 40.0 µS | 41.2 µS | 0.972 |
| regeneration time constant | 63.0 ps | 65.5 ps | 0.962 |
| access drains on one bitline, 8 rows | 4.228 fF | 4.228 fF | 1.000 |

The trip point is held to 1 %. While the tables held the pair at zero body bias, with its source on the tail node, the prediction was 1.169 V against 1.182 V (1.1 % low) and stood as a listed miss. The pair's current and slopes are now interpolated between its table at zero bias and a second one swept with the body 0.15 V under the source (README section 5.6), and the miss is gone.

## 6. Not run

The offset bench makes 14 transients in one run, one for each trial input, where the budget of the specification counts one transient per sample. The one-step offset of section 4 was simulated on the schematic.
