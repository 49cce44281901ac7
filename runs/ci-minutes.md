# olax-ratio CI minutes

## 1. Run

Every part below was timed on one clean clone of commit 6ef7310 with an empty HOME, pinned to two cores with `taskset -c 2,3` (nproc reports 2 inside the run). Wall time and peak resident memory were read with `/usr/bin/time -f "%e s %M kB"`, which gives the largest single process of a part. The machine has 8 cores. While the parts ran, the whole `.ci/run` of section 3 ran on two other cores, and nothing else ran on the two pinned ones. CI must end within 60 minutes on two cores.

## 2. Parts of `make test`

Each part was run on its own with `make PART`, in test order, from an empty build/ folder. The comparison was run as the command that `compare-check` runs, because its make target would rerun `olax size` and the sign-off. The simulator runs of each part are counted in the last column.

| Part            | What it runs                                                  | Wall time | Minutes | Peak memory | ngspice runs |
|-----------------|---------------------------------------------------------------|-----------|---------|-------------|--------------|
| `unit`          | SNM (26), sizes (6), dict (24), engine (37), short-bench (33) and compare (43) tests | 14.16 s | 0.24 | 14 MB | 26 |
| `bench-test`    | bench tests (11) on the schematic                             | 79.55 s   | 1.33    | 79 MB       | 11           |
| `sweep`         | `olax sweep` at 15 corners, two at a time                     | 302.18 s  | 5.04    | 400 MB      | 15           |
| `size-check`    | `olax size` with its short benches, compared with the sizes file | 75.07 s | 1.25   | 79 MB       | 6            |
| `second-sim`    | second simulations (12)                                       | 85.54 s   | 1.43    | 79 MB       | 16           |
| `layout`        | Magic paints olax_bitcell, writes GDS and LEF                 | 0.37 s    | 0.01    | 69 MB       | 0            |
| `layout-test`   | labels (5) and layout script (6) tests                        | 2.59 s    | 0.04    | 76 MB       | 0            |
| `signoff`       | `signoff run signoff/olax.toml`, all sections                 | 392.52 s  | 6.54    | 411 MB      | 185, and 15 in the faults |
| `compare-check` | `olax compare` into build/compare, then `cmp`                 | 0.07 s    | 0.00    | 7 MB        | 0            |

The parts add up to 952 s (15.9 minutes).

Each sweep deck holds 245 devices, whose 265 currents are swept over 133 × 133 points in one ngspice run. That run takes about 36 s on an idle core, and packing its 36 MB raw file into tables takes about 5 s more. The tables of all corners fill 525 MB under build/sweep. The sweep decks keep ngspice's default mode, because the hsa compatibility mode that `signoff` uses for its benches doubled the run time of a deck (65 s against 36 s, one deck timed both ways on one core, on commit 35ac9d0).

The sense amplifier's 36 devices are swept in a second circuit of the same ngspice run, and both circuits then give operating-point capacitances at nine biases. One corner's `olax sweep` (tt_27, one core) took 48.9 s and 52.8 s in two runs, against 37.4 s and 42.0 s for the sweep of commit 82b5120 timed alternately with it. The sense circuit's DC sweep takes 2.9 s of the difference, and most of the rest goes to loading the kit's model library a second time.

`olax size` holds one corner's tables at a time and keeps every prediction it makes, so the chosen cell's final table repeats none of them. Its six short benches (read and write at three corners each) took 34.9 s of the part, 4.9 to 6.6 s a run, when timed on their own on commit adb0eb7, and one of them sets the peak memory. Each of the 16 runs of the second simulations takes about 5 s.

The sections of the `signoff run`, as it printed them, are listed next. It rounds to whole seconds.

| Section | Items | Seconds |
|---------|-------|---------|
| lef     | 3     | 0       |
| rebuilt | 1     | 0       |
| lock    | 3     | 0       |
| lvs     | 1     | 1       |
| pex     | 1     | 1       |
| drc     | 1     | 4       |
| spec    | 9     | 363     |
| faults  | 3     | 29      |

## 3. Benches and mismatch

The spec section runs 185 ngspice runs on the extracted cell: hold, read, write and retention at 15 corners, leakage at the five 150 °C corners, and 40 mismatch samples of the read bench at each of tt_m40, tt_27 and tt_150. Each bench was timed alone with `signoff sim signoff/olax.toml BENCH` on the working tree of commit 5bf4d83 (the benches are those of 6ef7310 except the read current's state check), pinned with `taskset -c 2,3`. The times are given in the following table.

| Bench              | Runs | Wall time | Note |
|--------------------|------|-----------|------|
| hold               | 15   | 8.8 s     | |
| read               | 15   | 10.6 s    | `--samples 0` |
| read with mismatch | 135  | 87.8 s    | the 15 nominal runs and the 120 samples |
| write              | 15   | 17.5 s    | two DC sweeps of 1321 points a run |
| retention          | 15   | 257.2 s   | 20 DC sweeps a run, 9 bisection steps and the full supply at each of two gmin values |
| leakage            | 5    | 1.5 s     | one operating point a run |

The mismatch samples take about 77 s, and 40 samples at tt_27 alone took 33.6 s. The retention bench takes 70 % of the spec section. The shrink_pulldown fault reruns the read bench at 15 corners on its faulted layout, which with the patch, the redrawn layout and the extraction took 29 s.

## 4. Whole `.ci/run`

The whole `.ci/run` of commit 6ef7310, from a fresh clone with an empty HOME and `CI=true`, pinned with `taskset -c 0,1`, took 950.4 s (15.8 minutes) with a peak of 411 MB, and ended with exit status 0 and SIGNOFF OPEN. No apt package was missing, so the install step did no work. The sign-off takes 41 % of that time and the sweeps 32 %.
