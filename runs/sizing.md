# olax-ratio bit cell sizing

## 1. Run

The figures below come from one clean-clone run of `make test` on commit 35ac9d0, pinned to two cores. Its `olax size` ran on the sweeps of all 15 corners, and its `signoff run signoff/olax.toml` held the cell drawn at the sizes that the tool chose, which equal the committed ones.

## 2. Search

The search took the grid lengths from the shortest up. It printed the worst value over the corners of each target at each step, as given in the following table.

| Step | Candidate | Figure | Worst value | Corner | Target | Result |
|---|---|---|---|---|---|---|
| length | L 0.50 µm, least widths | leakage | 12.473 nA | sf_150 | 1.5 nA | misses |
| length | L 0.60 µm, least widths | leakage | 4.269 nA | sf_150 | 1.5 nA | misses |
| length | L 0.80 µm, least widths | leakage | 1.514 nA | sf_150 | 1.5 nA | misses |
| length | L 1.00 µm, least widths | leakage | 0.848 nA | sf_150 | 1.5 nA | meets |
| cell ratio | CR 0.840 (Q1 0.42, Q4 0.50 µm) | read SNM | 0.3745 V | sf_150 | 0.36 V | meets |
| pull-up ratio | PR 0.420 (Q2 0.42 µm) | write trip | 1.5598 V | fs_m40 | 0.56 V | meets |
| pull-up ratio | PR 4.000 (Q2 4.00 µm) | write trip | 0.7251 V | fs_150 | 0.56 V | meets |
| bounds | PR 4.000 | leakage | 0.8704 nA | sf_150 | 1.5 nA | meets |
| bounds | PR 4.000 | retention voltage | 0.5690 V | sf_m40 | 0.90 V | meets |
| last | PR 4.000 | hold SNM | 0.9806 V | fs_150 | 0.96 V | meets |
| last | PR 4.000 | read SNM | 0.7357 V | sf_m40 | 0.36 V | meets |

The least cell ratio on the grid met the read target, and the largest pull-up ratio on the grid met the write target, so both ratios stand at an end of the grid. The bisection over the pull-up widths therefore stopped after its two end points. Between those two ends the worst read SNM rose from 0.3745 to 0.7357 V and the worst write trip fell from 1.560 to 0.725 V.

## 3. Predicted figures

The predictions for the chosen cell (L 1.00 µm, Q1 0.42, Q2 and Q3 4.00, Q4 and Q5 0.50 µm) are given in the following table, in V and nA.

| Corner | Hold SNM | Read SNM | Write trip | Retention voltage | Leakage |
|---|---|---|---|---|---|
| tt_m40  | 1.2902 | 0.8120 | 1.0474 | 0.3955 | 0.0002 |
| tt_27   | 1.2068 | 0.8319 | 1.0022 | 0.3249 | 0.0007 |
| tt_150  | 1.0473 | 0.7965 | 0.9152 | 0.2221 | 0.3525 |
| ff_m40  | 1.2639 | 0.8100 | 1.1054 | 0.3891 | 0.0002 |
| ff_27   | 1.1802 | 0.8179 | 1.0635 | 0.3249 | 0.0014 |
| ff_150  | 1.0228 | 0.7713 | 0.9990 | 0.2028 | 0.5354 |
| ss_m40  | 1.3173 | 0.8122 | 0.9894 | 0.4020 | 0.0002 |
| ss_27   | 1.2325 | 0.8415 | 0.9410 | 0.3249 | 0.0002 |
| ss_150  | 1.0721 | 0.8208 | 0.8282 | 0.2413 | 0.2594 |
| sf_m40  | 1.3318 | 0.7357 | 1.2858 | 0.5690 | 0.0002 |
| sf_27   | 1.2555 | 0.7669 | 1.2407 | 0.4984 | 0.0043 |
| sf_150  | 1.1065 | 0.7792 | 1.1408 | 0.3570 | 0.8704 |
| fs_m40  | 1.2352 | 0.8781 | 0.8153 | 0.2285 | 0.0002 |
| fs_27   | 1.1468 | 0.8671 | 0.7702 | 0.1578 | 0.0002 |
| fs_150  | 0.9806 | 0.7929 | 0.7251 | 0.1514 | 0.2413 |
## 4. Hold SNM predicted beside extracted

The hold bench ran on the extracted cell at every corner in the `signoff run` of section 1. Its figures beside the predictions are given in the following table. The prediction lay between 1.4 mV below and 0.3 mV above the extracted figure. Read SNM, write trip, retention voltage and leakage have no bench yet, so they are not compared here.

| Corner | Predicted (V) | Extracted (V) | Difference (mV) |
|---|---|---|---|