# olax-ratio CI minutes

## 1. Run

Every part below was timed on one clean clone of commit 27fcf43 with an empty HOME, pinned to two cores with `taskset -c 2,3` (nproc reports 2 inside the run). Wall time and peak resident memory were read with `/usr/bin/time -f "%e s %M kB"`, which gives the largest single process of a part. The machine has 8 cores. While the parts ran, the whole `.ci/run` of section 4 ran on two other cores, and nothing else ran on the two pinned ones. CI must end within 60 minutes on two cores.

## 2. Parts of `make test`

Each part was run on its own with `make PART`, in test order, from an empty build/ folder. The comparison was run as the command that `compare-check` runs, because its make target would rerun `olax size` and the sign-off. The simulator runs of each part are counted in the last column.

| Part            | What it runs                                                  | Wall time | Minutes | Peak memory | ngspice runs |
|-----------------|---------------------------------------------------------------|-----------|---------|-------------|--------------|
| `unit`          | SNM (26), sizes (10), dict (30), engine (47), short-bench (33) and compare (43) tests | 9.90 s | 0.17 | 14 MB | 26 |
| `bench-test`    | bench tests (21) on the schematic                             | 132.56 s  | 2.21    | 165 MB      | 21           |
| `sweep`         | `olax sweep` at 15 corners, two at a time                     | 427.46 s  | 7.12    | 400 MB      | 15           |
| `size-check`    | `olax size` with its short benches, compared with the sizes file | 71.94 s | 1.20   | 79 MB       | 6            |
| `sense-check`   | `olax size-sense`, compared with its sizes file               | 46.47 s   | 0.77    | 15 MB       | 0            |
| `sense-test`    | sense sizing tests (26)                                       | 144.14 s  | 2.40    | 166 MB      | 6            |
| `second-sim`    | second simulations (15)                                       | 85.54 s   | 1.43    | 79 MB       | 17           |
| `layout`        | Magic paints olax_bitcell, writes GDS and LEF                 | 0.32 s    | 0.01    | 69 MB       | 0            |
| `layout-test`   | labels (5) and layout script (6) tests                        | 2.15 s    | 0.04    | 77 MB       | 0            |
| `signoff`       | `signoff run signoff/olax.toml`, all sections                 | 515.85 s  | 8.60    | 411 MB      | 335, and 15 in the faults |
| `compare-check` | `olax compare` into build/compare, then `cmp`                 | 0.06 s    | 0.00    | 7 MB        | 0            |

The parts add up to 1436 s (23.9 minutes), 484 s more than the parts of commit 6ef7310: 125 s more in the sweeps, 191 s in the new sense sizing check and tests, 53 s more in the bench tests and 123 s more in the sign-off.

Each sweep deck holds the bit cell's 245 devices, whose 265 currents are swept over 133 × 133 points, and then sources a second circuit of the 42 sense devices and 10 access probes, which is swept the same way and measured by small signals at 11 biases. The sense devices stay out of the bit cell's circuit, because a larger matrix changed the solver's iterations and moved bit cell table points by up to 0.1 %. One deck took 37 to 42 s on an idle core before the sense devices and 49 to 53 s with them (timed on one core on commit fac6283, before the small-signal capacitances and the wider pair and isolation grids), most of the difference being ngspice loading the kit's models a second time. The deck of commit 27fcf43 was not timed alone. The tables of all corners fill 612 MB under build/sweep. The sweep decks keep ngspice's default mode, because the hsa compatibility mode that `signoff` uses for its benches doubled the run time of a deck (65 s against 36 s, one deck timed both ways on one core, on commit 35ac9d0).

`olax size` holds one corner's tables at a time and keeps every prediction it makes, so the chosen cell's final table repeats none of them. Its six short benches (read and write at three corners each) took 34.9 s of the part, 4.9 to 6.6 s a run, when timed on their own on commit adb0eb7, and one of them sets the peak memory. `olax size-sense` runs no simulator, and the sense tests run it twice more for the offset sigma target just past and just inside the chosen pair. Each of the 17 runs of the second simulations takes about 5 s.

The sections of the `signoff run`, as it printed them, are listed next. It rounds to whole seconds.

| Section | Items | Seconds |
|---------|-------|---------|
| lef     | 3     | 0       |
| rebuilt | 1     | 0       |
| lock    | 3     | 0       |
| lvs     | 1     | 1       |
| pex     | 1     | 1       |
| drc     | 1     | 3       |
| spec    | 10    | 455     |
| faults  | 3     | 61      |

## 3. Benches and mismatch

The spec section runs 335 ngspice runs: on the extracted cell hold, read, write and retention at 15 corners, leakage at the five 150 °C corners, and 40 mismatch samples of the read bench at each of tt_m40, tt_27 and tt_150, and on the schematic amplifier the sense offset at 15 corners with 40 samples at each typical corner and the sense resolve bench at 15 corners. Each bench was timed alone with `signoff sim signoff/olax.toml BENCH` on the working tree of commit 5bf4d83 (the benches are those of 6ef7310 except the read current's state check), pinned with `taskset -c 2,3`. The times are given in the following table.

| Bench              | Runs | Wall time | Note |
|--------------------|------|-----------|------|
| hold               | 15   | 8.8 s     | |
| read               | 15   | 10.6 s    | `--samples 0` |
| read with mismatch | 135  | 87.8 s    | the 15 nominal runs and the 120 samples |
| write              | 15   | 17.5 s    | two DC sweeps of 1321 points a run |
| retention          | 15   | 257.2 s   | 20 DC sweeps a run, 9 bisection steps and the full supply at each of two gmin values |
| leakage            | 5    | 1.5 s     | one operating point a run |
| sense_offset       | 135  | 100.8 s   | 15 corners and 120 samples, 14 transients a run; timed on commit 27fcf43 |
| sense_resolve      | 15   | 21.3 s    | two amplifiers and 16 extracted bit cells, one transient a run; timed on commit 27fcf43 |

The read SNM mismatch samples take about 77 s, and 40 samples at tt_27 alone took 33.6 s. The sense benches add about 122 s on two cores. The retention bench took 70 % of the spec section of commit 6ef7310. The shrink_pulldown fault reruns the read bench at 15 corners on its faulted layout, which with the patch, the redrawn layout and the extraction took 29 s.

## 4. Whole `.ci/run`

The whole `.ci/run` of commit 27fcf43, from a fresh clone with an empty HOME and `CI=true`, pinned with `taskset -c 0,1`, took 1422 s (23.7 minutes) and ended with exit status 0 and SIGNOFF OPEN. No apt package was missing, so the install step did no work. By the part times of section 2, the sign-off takes about 36 % of it and the sweeps 30 %. The whole `.ci/run` of commit 6ef7310, before the sense amplifier, took 950.4 s.
