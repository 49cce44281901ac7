# olax_bitcell predicted and simulated figures

The figures that `olax size` predicts by load lines are set beside those that `signoff run signoff/olax.toml` measures on the extracted olax_bitcell, both from the run of `make test`. A prediction is within when it lies no more than 60 mV from the simulated value. The proof requires the hold SNM, the read SNM and the write trip each to be within at no fewer than 12 of the 15 corners.

## 1. Hold SNM

The hold SNM at each corner is given in the following table. The error is the prediction less the simulated value.

| Corner | Predicted (V) | Simulated (V) | Error (mV) | Within |
|--------|---------------|---------------|------------|--------|
| tt_m40 | 1.2816        | 1.2822        | -0.6       | yes    |
| tt_27  | 1.2294        | 1.2296        | -0.2       | yes    |
| tt_150 | 1.1270        | 1.1273        | -0.3       | yes    |
| ff_m40 | 1.2610        | 1.2613        | -0.3       | yes    |
| ff_27  | 1.2074        | 1.2078        | -0.4       | yes    |
| ff_150 | 1.1048        | 1.1049        | -0.1       | yes    |
| ss_m40 | 1.3026        | 1.3031        | -0.5       | yes    |
| ss_27  | 1.2508        | 1.2513        | -0.5       | yes    |
| ss_150 | 1.1492        | 1.1495        | -0.3       | yes    |
| sf_m40 | 1.2588        | 1.2591        | -0.3       | yes    |
| sf_27  | 1.2136        | 1.2139        | -0.3       | yes    |
| sf_150 | 1.1223        | 1.1226        | -0.3       | yes    |
| fs_m40 | 1.2898        | 1.2903        | -0.5       | yes    |
| fs_27  | 1.2315        | 1.2318        | -0.3       | yes    |
| fs_150 | 1.1206        | 1.1207        | -0.1       | yes    |

## 2. Read SNM

The read SNM at each corner is given in the following table.

| Corner | Predicted (V) | Simulated (V) | Error (mV) | Within |
|--------|---------------|---------------|------------|--------|
| tt_m40 | 0.8660        | 0.8666        | -0.6       | yes    |
| tt_27  | 0.8372        | 0.8375        | -0.3       | yes    |
| tt_150 | 0.7840        | 0.7841        | -0.1       | yes    |
| ff_m40 | 0.8387        | 0.8382        | 0.5        | yes    |
| ff_27  | 0.8066        | 0.8064        | 0.2        | yes    |
| ff_150 | 0.7504        | 0.7510        | -0.6       | yes    |
| ss_m40 | 0.8962        | 0.8971        | -0.9       | yes    |
| ss_27  | 0.8705        | 0.8707        | -0.2       | yes    |
| ss_150 | 0.8195        | 0.8188        | 0.7        | yes    |
| sf_m40 | 0.7989        | 0.7996        | -0.7       | yes    |
| sf_27  | 0.7773        | 0.7772        | 0.1        | yes    |
| sf_150 | 0.7370        | 0.7370        | 0.0        | yes    |
| fs_m40 | 0.9188        | 0.9192        | -0.4       | yes    |
| fs_27  | 0.8839        | 0.8841        | -0.2       | yes    |
| fs_150 | 0.8198        | 0.8198        | 0.0        | yes    |

## 3. Write trip

The write trip at each corner is given in the following table.

| Corner | Predicted (V) | Simulated (V) | Error (mV) | Within |
|--------|---------------|---------------|------------|--------|
| tt_m40 | 1.2536        | 1.2531        | 0.5        | yes    |
| tt_27  | 1.2407        | 1.2431        | -2.4       | yes    |
| tt_150 | 1.2504        | 1.2531        | -2.8       | yes    |
| ff_m40 | 1.3148        | 1.3180        | -3.2       | yes    |
| ff_27  | 1.3148        | 1.3181        | -3.3       | yes    |
| ff_150 | 1.3471        | 1.3432        | 3.9        | yes    |
| ss_m40 | 1.1892        | 1.1880        | 1.2        | yes    |
| ss_27  | 1.1666        | 1.1681        | -1.5       | yes    |
| ss_150 | 1.1505        | 1.1582        | -7.6       | yes    |
| sf_m40 | 1.4115        | 1.4130        | -1.5       | yes    |
| sf_27  | 1.4115        | 1.4130        | -1.5       | yes    |
| sf_150 | 1.4341        | 1.4331        | 1.0        | yes    |
| fs_m40 | 1.1021        | 1.1031        | -1.0       | yes    |
| fs_27  | 1.0860        | 1.0882        | -2.2       | yes    |
| fs_150 | 1.0860        | 1.0882        | -2.2       | yes    |

## 4. Proof

The corners at which each figure is within 60 mV are counted in the following table.

| Figure     | Within | Corners | Required | Met |
|------------|--------|---------|----------|-----|
| Hold SNM   | 15     | 15      | 12       | yes |
| Read SNM   | 15     | 15      | 12       | yes |
| Write trip | 15     | 15      | 12       | yes |

The proof is met.

## 5. Misses

No prediction lies more than 60 mV from the simulated value.

## 6. Retention voltage

The retention voltage at each corner is given in the following table. It is not part of the proof.

| Corner | Predicted (V) | Simulated (V) | Error (mV) |
|--------|---------------|---------------|------------|
| tt_m40 | 0.3955        | 0.3932        | 2.3        |
| tt_27  | 0.3313        | 0.3352        | -3.9       |
| tt_150 | 0.2670        | 0.2643        | 2.7        |
| ff_m40 | 0.3827        | 0.3803        | 2.4        |
| ff_27  | 0.3184        | 0.3223        | -3.9       |
| ff_150 | 0.2413        | 0.2385        | 2.8        |
| ss_m40 | 0.4084        | 0.4061        | 2.3        |
| ss_27  | 0.3441        | 0.3480        | -3.9       |
| ss_150 | 0.2992        | 0.2900        | 9.2        |
| sf_m40 | 0.5690        | 0.5543        | 14.7       |
| sf_27  | 0.5176        | 0.4963        | 21.3       |
| sf_150 | 0.4020        | 0.3996        | 2.4        |
| fs_m40 | 0.2349        | 0.2320        | 2.9        |
| fs_27  | 0.1771        | 0.1740        | 3.1        |
| fs_150 | 0.1578        | 0.1611        | -3.3       |

## 7. Leakage

The leakage is specified at tt_150, ff_150, ss_150, sf_150 and fs_150 only, and is given there in the following table. It is not part of the proof.

| Corner | Predicted (nA) | Simulated (nA) | Error (nA) |
|--------|----------------|----------------|------------|
| tt_150 | 0.3738         | 0.3738         | 0.0000     |
| ff_150 | 0.5624         | 0.5613         | 0.0011     |
| ss_150 | 0.2750         | 0.2755         | -0.0005    |
| sf_150 | 0.9158         | 0.9158         | 0.0000     |
| fs_150 | 0.2423         | 0.2423         | 0.0000     |

## 8. Guard bands

Each target of the design dict is its limit plus a guard band, which must be at least the largest prediction error of its figure over its corners. The guard bands and the largest errors are given in the following table.

| Figure            | Limit     | Target    | Guard band | Largest error | Corner | Result |
|-------------------|-----------|-----------|------------|---------------|--------|--------|
| Hold SNM          | 0.9000 V  | 0.9600 V  | 60.0 mV    | 0.6 mV        | tt_m40 | holds  |
| Read SNM          | 0.3000 V  | 0.3600 V  | 60.0 mV    | 0.9 mV        | ss_m40 | holds  |
| Write trip        | 0.5000 V  | 0.5600 V  | 60.0 mV    | 7.6 mV        | ss_150 | holds  |
| Retention voltage | 1.0000 V  | 0.9000 V  | 100.0 mV   | 21.3 mV       | sf_27  | holds  |
| Leakage           | 2.0000 nA | 1.5000 nA | 0.5000 nA  | 0.0011 nA     | ff_150 | holds  |
