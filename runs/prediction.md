# olax_bitcell predicted and simulated figures

The figures that `olax size` predicts by load lines are set beside those that `signoff run signoff/olax.toml` measures on the extracted olax_bitcell, both from the run of `make test`. A prediction is within when it lies no more than 60 mV from the simulated value. The proof requires the hold SNM, the read SNM and the write trip each to be within at no fewer than 12 of the 15 corners.

## 1. Hold SNM

The hold SNM at each corner is given in the following table. The error is the prediction less the simulated value.

| Corner | Predicted (V) | Simulated (V) | Error (mV) | Within |
|--------|---------------|---------------|------------|--------|
| tt_m40 | 1.2902        | 1.2912        | -1.0       | yes    |
| tt_27  | 1.2068        | 1.2070        | -0.2       | yes    |
| tt_150 | 1.0473        | 1.0480        | -0.7       | yes    |
| ff_m40 | 1.2639        | 1.2645        | -0.6       | yes    |
| ff_27  | 1.1802        | 1.1806        | -0.4       | yes    |
| ff_150 | 1.0228        | 1.0225        | 0.3        | yes    |
| ss_m40 | 1.3173        | 1.3178        | -0.5       | yes    |
| ss_27  | 1.2325        | 1.2332        | -0.7       | yes    |
| ss_150 | 1.0721        | 1.0731        | -1.0       | yes    |
| sf_m40 | 1.3318        | 1.3322        | -0.4       | yes    |
| sf_27  | 1.2555        | 1.2558        | -0.3       | yes    |
| sf_150 | 1.1065        | 1.1069        | -0.4       | yes    |
| fs_m40 | 1.2352        | 1.2366        | -1.4       | yes    |
| fs_27  | 1.1468        | 1.1472        | -0.4       | yes    |
| fs_150 | 0.9806        | 0.9812        | -0.6       | yes    |

## 2. Read SNM

The read SNM at each corner is given in the following table.

| Corner | Predicted (V) | Simulated (V) | Error (mV) | Within |
|--------|---------------|---------------|------------|--------|
| tt_m40 | 0.8120        | 0.8127        | -0.7       | yes    |
| tt_27  | 0.8319        | 0.8321        | -0.2       | yes    |
| tt_150 | 0.7965        | 0.7969        | -0.4       | yes    |
| ff_m40 | 0.8100        | 0.8092        | 0.8        | yes    |
| ff_27  | 0.8179        | 0.8178        | 0.1        | yes    |
| ff_150 | 0.7713        | 0.7713        | 0.0        | yes    |
| ss_m40 | 0.8122        | 0.8141        | -1.9       | yes    |
| ss_27  | 0.8415        | 0.8422        | -0.7       | yes    |
| ss_150 | 0.8208        | 0.8209        | -0.1       | yes    |
| sf_m40 | 0.7357        | 0.7359        | -0.2       | yes    |
| sf_27  | 0.7669        | 0.7670        | -0.1       | yes    |
| sf_150 | 0.7792        | 0.7795        | -0.3       | yes    |
| fs_m40 | 0.8781        | 0.8783        | -0.2       | yes    |
| fs_27  | 0.8671        | 0.8674        | -0.3       | yes    |
| fs_150 | 0.7929        | 0.7930        | -0.1       | yes    |

## 3. Write trip

The write trip at each corner is given in the following table.

| Corner | Predicted (V) | Simulated (V) | Error (mV) | Within |
|--------|---------------|---------------|------------|--------|
| tt_m40 | 1.0474        | 1.0481        | -0.7       | yes    |
| tt_27  | 1.0022        | 1.0031        | -0.9       | yes    |
| tt_150 | 0.9152        | 0.9183        | -3.1       | yes    |
| ff_m40 | 1.1054        | 1.1131        | -7.7       | yes    |
| ff_27  | 1.0635        | 1.0682        | -4.7       | yes    |
| ff_150 | 0.9990        | 1.0032        | -4.2       | yes    |
| ss_m40 | 0.9894        | 0.9880        | 1.4        | yes    |
| ss_27  | 0.9410        | 0.9381        | 2.9        | yes    |
| ss_150 | 0.8282        | 0.8333        | -5.1       | yes    |
| sf_m40 | 1.2858        | 1.2879        | -2.1       | yes    |
| sf_27  | 1.2407        | 1.2430        | -2.3       | yes    |
| sf_150 | 1.1408        | 1.1432        | -2.4       | yes    |
| fs_m40 | 0.8153        | 0.8181        | -2.8       | yes    |
| fs_27  | 0.7702        | 0.7732        | -3.0       | yes    |
| fs_150 | 0.7251        | 0.7283        | -3.2       | yes    |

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
| tt_27  | 0.3249        | 0.3158        | 9.1        |
| tt_150 | 0.2221        | 0.2191        | 3.0        |
| ff_m40 | 0.3891        | 0.3867        | 2.4        |
| ff_27  | 0.3249        | 0.3094        | 15.5       |
| ff_150 | 0.2028        | 0.2062        | -3.4       |
| ss_m40 | 0.4020        | 0.3996        | 2.4        |
| ss_27  | 0.3249        | 0.3223        | 2.6        |
| ss_150 | 0.2413        | 0.2449        | -3.6       |
| sf_m40 | 0.5690        | 0.5672        | 1.8        |
| sf_27  | 0.4984        | 0.4898        | 8.6        |
| sf_150 | 0.3570        | 0.3609        | -3.9       |
| fs_m40 | 0.2285        | 0.2256        | 2.9        |
| fs_27  | 0.1578        | 0.1547        | 3.1        |
| fs_150 | 0.1514        | 0.1482        | 3.2        |

## 7. Leakage

The leakage is specified at tt_150, ff_150, ss_150, sf_150 and fs_150 only, and is given there in the following table. It is not part of the proof.

| Corner | Predicted (nA) | Simulated (nA) | Error (nA) |
|--------|----------------|----------------|------------|
| tt_150 | 0.3525         | 0.3525         | 0.0000     |
| ff_150 | 0.5354         | 0.5341         | 0.0013     |
| ss_150 | 0.2594         | 0.2599         | -0.0005    |
| sf_150 | 0.8704         | 0.8703         | 0.0001     |
| fs_150 | 0.2413         | 0.2414         | -0.0001    |

## 8. Guard bands

Each target of the design dict is its limit plus a guard band, which must be at least the largest prediction error of its figure over its corners. The guard bands and the largest errors are given in the following table.

| Figure            | Limit     | Target    | Guard band | Largest error | Corner | Result |
|-------------------|-----------|-----------|------------|---------------|--------|--------|
| Hold SNM          | 0.9000 V  | 0.9600 V  | 60.0 mV    | 1.4 mV        | fs_m40 | holds  |
| Read SNM          | 0.3000 V  | 0.3600 V  | 60.0 mV    | 1.9 mV        | ss_m40 | holds  |
| Write trip        | 0.5000 V  | 0.5600 V  | 60.0 mV    | 7.7 mV        | ff_m40 | holds  |
| Retention voltage | 1.0000 V  | 0.9000 V  | 100.0 mV   | 15.5 mV       | ff_27  | holds  |
| Leakage           | 2.0000 nA | 1.5000 nA | 0.5000 nA  | 0.0013 nA     | ff_150 | holds  |
